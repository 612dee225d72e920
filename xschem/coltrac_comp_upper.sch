v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR LOAD} 720 -650 0 0 0.4 0.4 {}
T {at tail current density} 720 -615 0 0 0.25 0.25 {}
T {INPUT PAIR} 340 -440 0 0 0.4 0.4 {}
T {pair gm sets loop crossover} 340 -405 0 0 0.25 0.25 {}
T {TAIL} 490 -210 0 0 0.4 0.4 {}
T {10 uA tail, I32/IB = 2K30/K17} 490 -175 0 0 0.25 0.25 {}
T {U FILTER} 960 -420 0 0 0.4 0.4 {}
T {U pole near 150 kHz, start-up at full current} 960 -160 0 0 0.25 0.25 {}
T {CF1 to CF4 are 25u x 25u units, 50u x 50u in all} 960 -135 0 0 0.25 0.25 {}
T {WIRE LOADS (ESTIMATES)} 260 -100 0 0 0.4 0.4 {}
N 200 -650 260 -650 {lab=VDD}
N 260 -650 620 -650 {lab=VDD}
N 260 -650 260 -610 {lab=VDD}
N 620 -650 620 -610 {lab=VDD}
N 300 -580 440 -580 {lab=D27}
N 440 -580 580 -580 {lab=D27}
N 440 -580 440 -500 {lab=D27}
N 260 -500 440 -500 {lab=D27}
N 260 -550 260 -500 {lab=D27}
N 260 -500 260 -430 {lab=D27}
N 620 -550 620 -480 {lab=OUT}
N 620 -480 620 -430 {lab=OUT}
N 620 -480 1020 -480 {lab=OUT}
N 60 -400 220 -400 {lab=D18}
N 260 -370 260 -340 {lab=S}
N 620 -370 620 -340 {lab=S}
N 260 -340 460 -340 {lab=S}
N 460 -340 620 -340 {lab=S}
N 460 -340 460 -290 {lab=S}
N 340 -260 420 -260 {lab=VBN}
N 460 -230 460 -170 {lab=VSS}
N 840 -360 920 -360 {lab=U}
N 920 -360 920 -330 {lab=U}
N 660 -400 680 -400 {lab=UF}
N 680 -400 680 -260 {lab=UF}
N 680 -260 920 -260 {lab=UF}
N 920 -270 920 -260 {lab=UF}
N 920 -260 920 -250 {lab=UF}
C {iopin.sym} 200 -650 0 1 {name=p1 lab=VDD}
C {iopin.sym} 460 -170 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 -400 0 0 {name=p3 lab=D18}
C {ipin.sym} 840 -360 0 0 {name=p4 lab=U}
C {opin.sym} 1020 -480 0 0 {name=p5 lab=OUT}
C {ipin.sym} 340 -260 0 0 {name=p6 lab=VBN}
C {sg13g2_pr/rhigh.sym} 920 -300 0 0 {name=RF
w=1u
l=200u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 920 -220 0 0 {name=CF1
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1000 -220 0 0 {name=CF2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1080 -220 0 0 {name=CF3
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1160 -220 0 0 {name=CF4
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 920 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 1000 -250 0 0 {name=l17 lab=UF}
C {lab_pin.sym} 1000 -190 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1080 -250 0 0 {name=l19 lab=UF}
C {lab_pin.sym} 1080 -190 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1160 -250 0 0 {name=l21 lab=UF}
C {lab_pin.sym} 1160 -190 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 680 -260 0 0 {name=l2 lab=UF}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -400 0 0 {name=M27
l=4u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -400 0 1 {name=M28
l=4u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -400 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 620 -400 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 260 -340 0 0 {name=l5 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -260 0 0 {name=M32
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 -260 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -580 0 1 {name=M29
l=2u
w=14.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -580 0 0 {name=M30
l=2u
w=14.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -580 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 620 -580 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 440 -500 0 1 {name=l9 lab=D27}
C {capa.sym} 300 0 0 0 {name=CW_OUT value=20f lvs_ignore=open}
C {capa.sym} 440 0 0 0 {name=CW_S value=5f lvs_ignore=open}
C {capa.sym} 580 0 0 0 {name=CW_D27 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 440 -30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 440 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 -30 0 0 {name=l15 lab=D27}
C {lab_pin.sym} 580 30 0 0 {name=l16 lab=VSS}
