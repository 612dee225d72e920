v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -490 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -430 0 0 {name=p4 lab=VR}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=VBP}
C {opin.sym} -400 -400 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -370 0 0 {name=p6 lab=VCN}
C {opin.sym} -400 -310 0 0 {name=p8 lab=VBPC}
T {VBP} -160 -560 0 0 0.4 0.4 {}
T {the bias block's 2.5 uA comes in here} -140 -530 0 0 0.25 0.25 {}
T {on this column's own VDD} -140 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MP0
l=4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -420 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -450 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -390 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=VDD}
T {same density as the tails' VBP copies} 40 -470 0 0 0.25 0.25 {}
T {NMOS STACK} 280 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -420 0 0 {name=MPN
l=4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -420 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 280 -450 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 -390 0 1 {name=l8 lab=VCN}
C {lab_pin.sym} 280 -420 0 1 {name=l9 lab=VDD}
T {twice IB into the stack, 5 uA} 300 -470 0 0 0.25 0.25 {}
T {no cascode, so no zero-current state} 300 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -180 0 0 {name=MC
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -180 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 280 -210 0 1 {name=l11 lab=VCN}
C {lab_pin.sym} 280 -150 0 1 {name=l12 lab=VBN}
C {lab_pin.sym} 280 -180 0 1 {name=l13 lab=VSS}
T {top node is the NMOS cascode gate} 300 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=MN0
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -40 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 280 -70 0 1 {name=l15 lab=VBN}
C {lab_pin.sym} 280 -10 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 280 -40 0 1 {name=l17 lab=VSS}
T {VBN diode at the density of the tails' copies} 300 -40 0 0 0.25 0.25 {}
T {PMOS CASCODE GATE} 560 -560 0 0 0.4 0.4 {}
T {two Vsg down at 2.5 uA} 580 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -420 0 0 {name=MPP1
l=4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -420 0 0 {name=l18 lab=PP}
C {lab_pin.sym} 560 -450 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 560 -390 0 1 {name=l20 lab=PP}
C {lab_pin.sym} 560 -420 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -300 0 0 {name=MPP2
l=4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -300 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 560 -330 0 1 {name=l23 lab=PP}
C {lab_pin.sym} 560 -270 0 1 {name=l24 lab=VBPC}
C {lab_pin.sym} 560 -300 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -40 0 0 {name=MNP
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -40 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 560 -70 0 1 {name=l27 lab=VBPC}
C {lab_pin.sym} 560 -10 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 560 -40 0 1 {name=l29 lab=VSS}
T {2.5 uA} 600 -40 0 0 0.25 0.25 {}
T {VR DIVIDER} 860 -560 0 0 0.4 0.4 {}
T {this column's own, across its own rails} 860 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 880 -330 0 0 {name=R1
w=1u
l=380u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 880 -360 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 880 -300 0 1 {name=l31 lab=VR}
C {sg13g2_pr/rhigh.sym} 880 -170 0 0 {name=R2
w=1u
l=380u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 880 -200 0 1 {name=l32 lab=VR}
C {lab_pin.sym} 880 -140 0 1 {name=l33 lab=VSS}
T {3 uA divider, matched pair} 915 -390 0 0 0.25 0.25 {}
T {3 uA divider, matched pair} 915 -115 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -250 0 0 {name=CR
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1060 -280 0 1 {name=l34 lab=VR}
C {lab_pin.sym} 1060 -220 0 1 {name=l35 lab=VSS}
T {VR filter below 1 us} 1090 -175 0 0 0.25 0.25 {}
T {WIRE LOADS (ESTIMATES)} -160 100 0 0 0.4 0.4 {}
C {capa.sym} -120 190 0 0 {name=CW_VR
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} -120 160 0 0 {name=l36 lab=VR}
C {lab_pin.sym} -120 220 0 0 {name=l37 lab=VSS}
C {capa.sym} 40 190 0 0 {name=CW_VBP
m=1
value=30f
lvs_ignore=open
}
C {lab_pin.sym} 40 160 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 40 220 0 0 {name=l39 lab=VSS}
C {capa.sym} 200 190 0 0 {name=CW_VCN
m=1
value=30f
lvs_ignore=open
}
C {lab_pin.sym} 200 160 0 0 {name=l40 lab=VCN}
C {lab_pin.sym} 200 220 0 0 {name=l41 lab=VSS}
C {capa.sym} 360 190 0 0 {name=CW_VBN
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} 360 160 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 360 220 0 0 {name=l43 lab=VSS}
C {capa.sym} 520 190 0 0 {name=CW_VBPC
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} 520 160 0 0 {name=l44 lab=VBPC}
C {lab_pin.sym} 520 220 0 0 {name=l45 lab=VSS}
T {VBN DECOUPLING} 1260 -560 0 0 0.4 0.4 {}
T {VBN at half the old diode current is softer,} 1260 -530 0 0 0.25 0.25 {}
T {and the boost kicks it at its crossover;} 1260 -510 0 0 0.25 0.25 {}
T {about 4 pF keeps the boost loop margin} 1260 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -400 0 0 {name=CDN1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1280 -430 0 1 {name=l47 lab=VBN}
C {lab_pin.sym} 1280 -370 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1340 -400 0 0 {name=CDN2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1340 -430 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 1340 -370 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=CDN3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -430 0 1 {name=l51 lab=VBN}
C {lab_pin.sym} 1400 -370 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1460 -430 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 1460 -370 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 -430 0 1 {name=l55 lab=VBN}
C {lab_pin.sym} 1520 -370 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1580 -430 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 1580 -370 0 1 {name=l58 lab=VSS}
