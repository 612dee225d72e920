v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS LOADS AND MIRRORS} -160 -520 0 0 0.4 0.4 {}
T {low gm/ID for offset} -170 -355 0 0 0.25 0.25 {}
T {low gm/ID for offset} 230 -355 0 0 0.25 0.25 {}
T {low gm/ID for offset} 470 -355 0 0 0.25 0.25 {}
T {low gm/ID for offset} 870 -355 0 0 0.25 0.25 {}
T {INPUT PAIR} 340 -300 0 0 0.4 0.4 {}
T {4 uA, 64 um2 for offset} 20 -175 0 0 0.25 0.25 {}
T {4 uA, 64 um2 for offset} 660 -175 0 0 0.25 0.25 {}
T {8 uA tail} 430 -35 0 0 0.25 0.25 {}
T {simple mirror, 0.2 V at Vy = 1.2 V} 430 -15 0 0 0.25 0.25 {}
T {NMOS MIRROR} -160 -200 0 0 0.4 0.4 {}
T {8 uA branch, low gm/ID} -170 -35 0 0 0.25 0.25 {}
T {OUTPUT CASCODE} 900 -290 0 0 0.4 0.4 {}
T {wide cascode, Miller node pole} 870 -175 0 0 0.25 0.25 {}
T {8 uA branch, low gm/ID} 870 -35 0 0 0.25 0.25 {}
T {COMPENSATION} 1240 -340 0 0 0.4 0.4 {}
T {indirect Miller comp from X, 30 um:} 1350 -205 0 0 0.25 0.25 {}
T {outer zero below the crossover,} 1350 -185 0 0 0.25 0.25 {}
T {M10's input pole above it} 1350 -165 0 0 0.25 0.25 {}
T {CASCODE BOOST} 1040 -680 0 0 0.4 0.4 {}
T {16 uA more through M10 lifts} 1040 -650 0 0 0.25 0.25 {}
T {the Miller path's pole above} 1040 -630 0 0 0.25 0.25 {}
T {the crossover of the small CG} 1040 -610 0 0 0.25 0.25 {}
T {one 2 uA reference feeds both} 1040 -30 0 0 0.25 0.25 {}
T {sides, long L, low gm/ID} 1040 -10 0 0 0.25 0.25 {}
T {so the two 16 uA copies match,} 1040 10 0 0 0.25 0.25 {}
T {NMOS at 4u/32u for Vx sigma} 1040 30 0 0 0.25 0.25 {}
T {cascode for lambda match} 1300 -440 0 0 0.25 0.25 {}
T {small G load, X inductance} 1540 -270 0 0 0.25 0.25 {}
T {CG/(gm_o gm_in) is set by it} 1540 -250 0 0 0.25 0.25 {}
T {G CLAMPS} 1640 -680 0 0 0.4 0.4 {}
T {off in use, G within a Vt of VR} 1760 -620 0 0 0.25 0.25 {}
T {keep G from lifting L and D16 with} 1760 -480 0 0 0.25 0.25 {}
T {the column current at power-up} 1760 -460 0 0 0.25 0.25 {}
T {WIRE LOADS (ESTIMATES)} -160 100 0 0 0.4 0.4 {}
N 20 -400 100 -400 {lab=N1}
N 100 -400 180 -400 {lab=N1}
N 100 -400 100 -340 {lab=N1}
N 100 -340 220 -340 {lab=N1}
N 220 -370 220 -340 {lab=N1}
N 220 -340 220 -250 {lab=N1}
N 660 -400 740 -400 {lab=N2}
N 740 -400 820 -400 {lab=N2}
N 740 -400 740 -340 {lab=N2}
N 740 -340 620 -340 {lab=N2}
N 620 -370 620 -340 {lab=N2}
N 620 -340 620 -250 {lab=N2}
N 220 -190 220 -150 {lab=T}
N 620 -190 620 -150 {lab=T}
N 220 -150 420 -150 {lab=T}
N 420 -150 620 -150 {lab=T}
N 420 -150 420 -110 {lab=T}
N -20 -370 -20 -140 {lab=N8}
N -20 -140 -20 -110 {lab=N8}
N 20 -140 -20 -140 {lab=N8}
N 20 -140 20 -80 {lab=N8}
N 20 -80 80 -80 {lab=N8}
N 860 -370 860 -330 {lab=G}
N 860 -330 860 -250 {lab=G}
N 860 -330 960 -330 {lab=G}
N 860 -190 860 -150 {lab=CMP}
N 860 -150 860 -110 {lab=CMP}
N 860 -150 1320 -150 {lab=CMP}
N 1320 -220 1320 -150 {lab=CMP}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -490 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -440 0 0 {name=p3 lab=Y}
C {ipin.sym} -380 -410 0 0 {name=p4 lab=XS}
C {iopin.sym} -400 -370 0 0 {name=p5 lab=X}
C {opin.sym} -400 -340 0 0 {name=p6 lab=G}
C {ipin.sym} -380 -300 0 0 {name=p7 lab=VBN}
C {ipin.sym} -380 -270 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -380 -240 0 0 {name=p9 lab=VBP}
C {ipin.sym} -380 -210 0 0 {name=p10 lab=VBPC}
C {ipin.sym} -380 -180 0 0 {name=p11 lab=VR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 1 {name=M6
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M3
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -400 0 1 {name=M4
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -400 0 0 {name=M7
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 620 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 860 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 860 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=M1
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -220 0 1 {name=M2
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=M5
l=4u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -220 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 220 -220 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 660 -220 0 1 {name=l11 lab=XS}
C {lab_pin.sym} 620 -220 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 380 -80 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 420 -80 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l16 lab=T}
C {lab_pin.sym} 100 -340 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 740 -340 0 1 {name=l18 lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 1 {name=M8
l=4u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -20 -50 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 80 -80 0 1 {name=l21 lab=N8}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -220 0 0 {name=M10
l=0.5u
w=64u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -80 0 0 {name=M9
l=4u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -220 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 860 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -80 0 0 {name=l24 lab=N8}
C {lab_pin.sym} 860 -80 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 860 -50 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 960 -330 0 1 {name=l27 lab=G}
C {sg13g2_pr/cap_cmim.sym} 1320 -250 0 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1320 -280 0 0 {name=l28 lab=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l29 lab=CMP}
C {capa.sym} -120 190 0 0 {name=CW_G
m=1
value=20f
lvs_ignore=open
}
C {capa.sym} 40 190 0 0 {name=CW_XS
m=1
value=30f
lvs_ignore=open
}
C {capa.sym} 200 190 0 0 {name=CW_CMP
m=1
value=10f
lvs_ignore=open
}
C {capa.sym} 360 190 0 0 {name=CW_N1
m=1
value=5f
lvs_ignore=open
}
C {capa.sym} 520 190 0 0 {name=CW_N2
m=1
value=5f
lvs_ignore=open
}
C {lab_pin.sym} -120 160 0 0 {name=l30 lab=G}
C {lab_pin.sym} -120 220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 40 160 0 0 {name=l32 lab=XS}
C {lab_pin.sym} 40 220 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l34 lab=CMP}
C {lab_pin.sym} 200 220 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 360 160 0 0 {name=l36 lab=N1}
C {lab_pin.sym} 360 220 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 520 160 0 0 {name=l38 lab=N2}
C {lab_pin.sym} 520 220 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 0 0 {name=MPAR
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -560 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1120 -590 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1120 -530 0 1 {name=l63 lab=NAR}
C {lab_pin.sym} 1120 -560 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -80 0 0 {name=MNAR
l=32u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -80 0 0 {name=l65 lab=NAR}
C {lab_pin.sym} 1120 -110 0 1 {name=l66 lab=NAR}
C {lab_pin.sym} 1120 -50 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 -80 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -80 0 0 {name=MNA
l=32u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -80 0 0 {name=l69 lab=NAR}
C {lab_pin.sym} 1280 -110 0 1 {name=l70 lab=CMP}
C {lab_pin.sym} 1280 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 -80 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -80 0 0 {name=MNB
l=32u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -80 0 0 {name=l73 lab=NAR}
C {lab_pin.sym} 1440 -110 0 1 {name=l74 lab=NBR}
C {lab_pin.sym} 1440 -50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1440 -80 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -560 0 0 {name=MPBR
l=16u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -560 0 0 {name=l77 lab=NBR}
C {lab_pin.sym} 1440 -590 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1440 -530 0 1 {name=l79 lab=NBR}
C {lab_pin.sym} 1440 -560 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -560 0 0 {name=MPA
l=16u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -560 0 0 {name=l81 lab=NBR}
C {lab_pin.sym} 1280 -590 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1280 -530 0 1 {name=l83 lab=PA}
C {lab_pin.sym} 1280 -560 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -470 0 0 {name=MPAC
l=1u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -470 0 0 {name=l85 lab=VBPC}
C {lab_pin.sym} 1280 -500 0 1 {name=l86 lab=PA}
C {lab_pin.sym} 1280 -440 0 1 {name=l87 lab=G}
C {lab_pin.sym} 1280 -470 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=CG
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -280 0 0 {name=l52 lab=G}
C {lab_pin.sym} 1500 -220 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -560 0 0 {name=MCLP
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -560 0 0 {name=l81 lab=VR}
C {lab_pin.sym} 1720 -590 0 1 {name=l82 lab=G}
C {lab_pin.sym} 1720 -530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1720 -560 0 1 {name=l84 lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -420 0 0 {name=MCLN
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -420 0 0 {name=l85 lab=VR}
C {lab_pin.sym} 1720 -450 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1720 -390 0 1 {name=l87 lab=G}
C {lab_pin.sym} 1720 -420 0 1 {name=l88 lab=VSS}
