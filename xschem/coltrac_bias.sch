v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -490 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -430 0 0 {name=p4 lab=IB[15:0]}
T {IREF STACK} -160 -300 0 0 0.4 0.4 {}
T {IREF runs through both diodes} -170 -270 0 0 0.25 0.25 {}
T {top node is the NMOS cascode gate} -170 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=MC
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -210 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN0
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -40 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=VSS}
T {IREF diode, 10 uA} 60 -40 0 0 0.25 0.25 {}
T {ONE CASCODED SINK A COLUMN} 280 -300 0 0 0.4 0.4 {}
T {a quarter of IREF, 2.5 uA, into each column's VBP diode} 300 -270 0 0 0.25 0.25 {}
T {a current, so that rail drop along the row moves no gate} 300 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -180 0 0 {name=MOC[15:0]
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -180 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 280 -210 0 1 {name=l10 lab=IB[15:0]}
C {lab_pin.sym} 280 -150 0 1 {name=l11 lab=NO[15:0]}
C {lab_pin.sym} 280 -180 0 1 {name=l12 lab=VSS}
T {cascode, so the copy ignores the column's VDD} 300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=MO[15:0]
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -40 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 280 -70 0 1 {name=l14 lab=NO[15:0]}
C {lab_pin.sym} 280 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 -40 0 1 {name=l16 lab=VSS}
T {WIRE LOADS (ESTIMATES)} -160 100 0 0 0.4 0.4 {}
T {gate lines along sixteen sinks} -160 130 0 0 0.25 0.25 {}
C {capa.sym} 200 190 0 0 {name=CW_IREF
m=1
value=60f
lvs_ignore=open
}
C {lab_pin.sym} 200 160 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 200 220 0 0 {name=l18 lab=VSS}
C {capa.sym} 360 190 0 0 {name=CW_VBN
m=1
value=60f
lvs_ignore=open
}
C {lab_pin.sym} 360 160 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 360 220 0 0 {name=l20 lab=VSS}
