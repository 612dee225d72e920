v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -1360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -1320 0 0 {name=p3 lab=G}
C {ipin.sym} 40 -1280 0 0 {name=p4 lab=VR}
C {iopin.sym} 40 -1240 0 0 {name=p5 lab=L}
C {iopin.sym} 40 -1200 0 0 {name=p6 lab=U}
C {ipin.sym} 40 -1160 0 0 {name=p7 lab=VBN}
C {ipin.sym} 40 -1120 0 0 {name=p8 lab=VBP}
C {iopin.sym} 40 -1080 0 0 {name=p9 lab=VDDB}
C {iopin.sym} 40 -1040 0 0 {name=p10 lab=VSSB}
T {G ABOVE VR} 200 -1420 0 0 0.4 0.4 {}
T {MDA turns on once G passes VR by the offset across ROA, and MDA's current is copied five times onto both tails} 200 -1385 0 0 0.25 0.25 {}
T {MF1A is MDA's replica, so the edge tracks the NMOS threshold; the FVF (MF1A, MSFA, MF2A) holds S0A low-ohmic} 200 -1365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -1240 0 0 {name=MPFA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -1210 0 1 {name=l11 lab=FA}
C {lab_pin.sym} 260 -1270 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 220 -1240 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 260 -1240 0 1 {name=l14 lab=VDD}
T {FVF bias, 1 uA} 300 -1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -1100 0 0 {name=MF1A
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -1130 0 1 {name=l15 lab=FA}
C {lab_pin.sym} 260 -1070 0 1 {name=l16 lab=S1A}
C {lab_pin.sym} 220 -1100 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 260 -1100 0 1 {name=l18 lab=VSS}
T {MDA at a quarter width and the edge current} 300 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -1240 0 0 {name=MSFA
l=6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -1270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -1210 0 1 {name=l20 lab=F2A}
C {lab_pin.sym} 540 -1240 0 0 {name=l21 lab=FA}
C {lab_pin.sym} 580 -1240 0 1 {name=l22 lab=VSS}
T {level shift, long so that its overdrive grows as the mobility falls when hot: MF1A keeps 0.34 V with fast transistors at 3.6 V and 125 C, MPFA 1.1 V with slow ones at 3.0 V and -40 C} 620 -1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -1100 0 0 {name=MNSFA
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -1130 0 1 {name=l23 lab=F2A}
C {lab_pin.sym} 580 -1070 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 540 -1100 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 580 -1100 0 1 {name=l26 lab=VSS}
T {1 uA, sets how fast MF2A turns off} 620 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -1100 0 0 {name=MF2A
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -1130 0 1 {name=l27 lab=S0A}
C {lab_pin.sym} 900 -1070 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 860 -1100 0 0 {name=l29 lab=F2A}
C {lab_pin.sym} 900 -1100 0 1 {name=l30 lab=VSS}
T {sinks the detector current, 40 uA at most} 940 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -1240 0 0 {name=MPOA
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -1210 0 1 {name=l31 lab=S0A}
C {lab_pin.sym} 900 -1270 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 860 -1240 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 900 -1240 0 1 {name=l34 lab=VDD}
T {2 uA, 1 uA of it stays in MF2A} 940 -1250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -1160 0 0 {name=ROA
w=0.5u
l=640u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -1190 0 1 {name=l35 lab=S0A}
C {lab_pin.sym} 1200 -1130 0 1 {name=l36 lab=S1A}
T {offset 1 uA x 333 kOhm, flat over temperature} 1240 -1170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -1160 0 0 {name=COA
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -1190 0 1 {name=l37 lab=S0A}
C {lab_pin.sym} 1400 -1130 0 1 {name=l38 lab=S1A}
T {bypasses ROA, so the FVF loop sees S0A at high frequency} 1440 -1170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 240 -960 0 0 {name=CFA
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -990 0 1 {name=l39 lab=FA}
C {lab_pin.sym} 240 -930 0 1 {name=l40 lab=VSS}
T {dominant pole of the FVF loop, which rang at 30 MHz without it} 280 -970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 -960 0 0 {name=CFFA
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 -990 0 1 {name=l157 lab=FA}
C {lab_pin.sym} 720 -930 0 1 {name=l158 lab=F2A}
T {carries FA to F2A past MSFA's 1/gm, so that the long follower adds no pole to the FVF loop} 760 -970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -1020 0 0 {name=MNSA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -1050 0 1 {name=l41 lab=S1A}
C {lab_pin.sym} 1220 -990 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 -1020 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 1220 -1020 0 1 {name=l44 lab=VSS}
T {2 uA, MF1A's 1 uA plus the offset current} 1260 -1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -1160 0 0 {name=MDA
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -1190 0 1 {name=l45 lab=DA}
C {lab_pin.sym} 1620 -1130 0 1 {name=l46 lab=SDA}
C {lab_pin.sym} 1580 -1160 0 0 {name=l47 lab=G}
C {lab_pin.sym} 1620 -1160 0 1 {name=l48 lab=VSS}
T {detector, 4x MF1A, small gate at G} 1660 -1170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 -1040 0 0 {name=RDA
w=1u
l=18u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -1070 0 1 {name=l49 lab=SDA}
C {lab_pin.sym} 1600 -1010 0 1 {name=l50 lab=S0A}
T {4.7 kOhm, holds the boost gm near the output stage's own for the loop margin at half boost} 1640 -1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -1240 0 0 {name=MPDA
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -1210 0 1 {name=l51 lab=DA}
C {lab_pin.sym} 1980 -1270 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1940 -1240 0 0 {name=l53 lab=DA}
C {lab_pin.sym} 1980 -1240 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -1100 0 0 {name=MNKA
l=40u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -1130 0 1 {name=l55 lab=DA}
C {lab_pin.sym} 1980 -1070 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1940 -1100 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 1980 -1100 0 1 {name=l58 lab=VSS}
T {keep-alive of about 10 nA, so that DA and NXA never float in a DC solve} 2020 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1240 0 0 {name=MPUA
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -1210 0 1 {name=l59 lab=U}
C {lab_pin.sym} 2220 -1270 0 1 {name=l60 lab=VDDB}
C {lab_pin.sym} 2180 -1240 0 0 {name=l61 lab=DA}
C {lab_pin.sym} 2220 -1240 0 1 {name=l62 lab=VDD}
T {x5 onto U, L = 1u against channel-length mismatch} 2260 -1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -1240 0 0 {name=MPXA
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -1210 0 1 {name=l63 lab=NXA}
C {lab_pin.sym} 2460 -1270 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2420 -1240 0 0 {name=l65 lab=DA}
C {lab_pin.sym} 2460 -1240 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -1060 0 0 {name=MNXA
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -1090 0 1 {name=l67 lab=NXA}
C {lab_pin.sym} 2460 -1030 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2420 -1060 0 0 {name=l69 lab=NXA}
C {lab_pin.sym} 2460 -1060 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -1060 0 0 {name=MNLA
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 -1090 0 1 {name=l71 lab=L}
C {lab_pin.sym} 2700 -1030 0 1 {name=l72 lab=VSSB}
C {lab_pin.sym} 2660 -1060 0 0 {name=l73 lab=NXA}
C {lab_pin.sym} 2700 -1060 0 1 {name=l74 lab=VSS}
T {x5 onto L} 2740 -1070 0 0 0.25 0.25 {}
T {G BELOW VR} 200 -820 0 0 0.4 0.4 {}
T {The PMOS mirror image of the side above, with its replica, offset and FVF referred to VDD} 200 -785 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -520 0 0 {name=MNFB
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -550 0 1 {name=l75 lab=FB}
C {lab_pin.sym} 260 -490 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 220 -520 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 260 -520 0 1 {name=l78 lab=VSS}
T {FVF bias, 1 uA} 300 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -660 0 0 {name=MF1B
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -630 0 1 {name=l79 lab=FB}
C {lab_pin.sym} 260 -690 0 1 {name=l80 lab=S1B}
C {lab_pin.sym} 220 -660 0 0 {name=l81 lab=VR}
C {lab_pin.sym} 260 -660 0 1 {name=l82 lab=S1B}
T {MDB at a quarter width, body at its source as MDB's} 300 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -520 0 0 {name=MSFB
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -490 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 580 -550 0 1 {name=l84 lab=F2B}
C {lab_pin.sym} 540 -520 0 0 {name=l85 lab=FB}
C {lab_pin.sym} 580 -520 0 1 {name=l86 lab=F2B}
T {level shift, long for the same reason and longer for the PMOS side: MF1B keeps 0.41 V with fast transistors at 3.6 V and 125 C, MNFB 0.85 V with slow ones at 3.0 V and -40 C} 620 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -660 0 0 {name=MPSFB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -630 0 1 {name=l87 lab=F2B}
C {lab_pin.sym} 580 -690 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 540 -660 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 580 -660 0 1 {name=l90 lab=VDD}
T {1 uA} 620 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -660 0 0 {name=MF2B
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -630 0 1 {name=l91 lab=S0B}
C {lab_pin.sym} 900 -690 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 860 -660 0 0 {name=l93 lab=F2B}
C {lab_pin.sym} 900 -660 0 1 {name=l94 lab=VDD}
T {sources the detector current} 940 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -520 0 0 {name=MNOB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -550 0 1 {name=l95 lab=S0B}
C {lab_pin.sym} 900 -490 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 860 -520 0 0 {name=l97 lab=VBN}
C {lab_pin.sym} 900 -520 0 1 {name=l98 lab=VSS}
T {2 uA, 1 uA of it from MF2B} 940 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -580 0 0 {name=ROB
w=0.5u
l=840u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -610 0 1 {name=l99 lab=S1B}
C {lab_pin.sym} 1200 -550 0 1 {name=l100 lab=S0B}
T {offset 1 uA x 437 kOhm, longer than ROA to match the PMOS edge to the NMOS one} 1240 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -580 0 0 {name=COB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -610 0 1 {name=l101 lab=S1B}
C {lab_pin.sym} 1400 -550 0 1 {name=l102 lab=S0B}
T {bypasses ROB} 1440 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 240 -380 0 0 {name=CFB
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -410 0 1 {name=l103 lab=FB}
C {lab_pin.sym} 240 -350 0 1 {name=l104 lab=VSS}
T {dominant pole of the FVF loop} 280 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 -380 0 0 {name=CFFB
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 -410 0 1 {name=l161 lab=F2B}
C {lab_pin.sym} 720 -350 0 1 {name=l162 lab=FB}
T {carries FB to F2B past MSFB's 1/gm} 760 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -720 0 0 {name=MPSB
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -690 0 1 {name=l105 lab=S1B}
C {lab_pin.sym} 1220 -750 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1180 -720 0 0 {name=l107 lab=VBP}
C {lab_pin.sym} 1220 -720 0 1 {name=l108 lab=VDD}
T {2 uA, MF1B's 1 uA plus the offset current} 1260 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -580 0 0 {name=MDB
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -550 0 1 {name=l109 lab=DB}
C {lab_pin.sym} 1620 -610 0 1 {name=l110 lab=SDB}
C {lab_pin.sym} 1580 -580 0 0 {name=l111 lab=G}
C {lab_pin.sym} 1620 -580 0 1 {name=l112 lab=SDB}
T {detector, 4x MF1B} 1660 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 -700 0 0 {name=RDB
w=1u
l=12u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -730 0 1 {name=l113 lab=S0B}
C {lab_pin.sym} 1600 -670 0 1 {name=l114 lab=SDB}
T {3 kOhm degeneration} 1640 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -460 0 0 {name=MNDB
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -490 0 1 {name=l115 lab=DB}
C {lab_pin.sym} 1980 -430 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1940 -460 0 0 {name=l117 lab=DB}
C {lab_pin.sym} 1980 -460 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -320 0 0 {name=MPKB
l=40u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -290 0 1 {name=l119 lab=DB}
C {lab_pin.sym} 1980 -350 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1940 -320 0 0 {name=l121 lab=VBP}
C {lab_pin.sym} 1980 -320 0 1 {name=l122 lab=VDD}
T {keep-alive, as MNKA} 2020 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -460 0 0 {name=MNLB
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -490 0 1 {name=l123 lab=L}
C {lab_pin.sym} 2220 -430 0 1 {name=l124 lab=VSSB}
C {lab_pin.sym} 2180 -460 0 0 {name=l125 lab=DB}
C {lab_pin.sym} 2220 -460 0 1 {name=l126 lab=VSS}
T {x5 onto L} 2260 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -460 0 0 {name=MNXB
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -490 0 1 {name=l127 lab=NXB}
C {lab_pin.sym} 2460 -430 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 2420 -460 0 0 {name=l129 lab=DB}
C {lab_pin.sym} 2460 -460 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -640 0 0 {name=MPXB
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -610 0 1 {name=l131 lab=NXB}
C {lab_pin.sym} 2460 -670 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 2420 -640 0 0 {name=l133 lab=NXB}
C {lab_pin.sym} 2460 -640 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -640 0 0 {name=MPUB
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2700 -610 0 1 {name=l135 lab=U}
C {lab_pin.sym} 2700 -670 0 1 {name=l136 lab=VDDB}
C {lab_pin.sym} 2660 -640 0 0 {name=l137 lab=NXB}
C {lab_pin.sym} 2700 -640 0 1 {name=l138 lab=VDD}
T {x5 onto U} 2740 -650 0 0 0.25 0.25 {}
T {The output devices' sources are on VDDB and VSSB, which the top ties to the rails, so that a bench can read the boost current.} 200 -300 0 0 0.25 0.25 {}
T {WIRE LOADS (ESTIMATES)} 200 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 240 -100 0 0 {name=CW_G
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 240 -130 0 1 {name=l139 lab=G}
C {lab_pin.sym} 240 -70 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 400 -100 0 0 {name=CW_L
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} 400 -130 0 1 {name=l141 lab=L}
C {lab_pin.sym} 400 -70 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 560 -100 0 0 {name=CW_U
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} 560 -130 0 1 {name=l143 lab=U}
C {lab_pin.sym} 560 -70 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 720 -100 0 0 {name=CW_S0A
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 720 -130 0 1 {name=l145 lab=S0A}
C {lab_pin.sym} 720 -70 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 880 -100 0 0 {name=CW_S0B
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 880 -130 0 1 {name=l147 lab=S0B}
C {lab_pin.sym} 880 -70 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 1040 -100 0 0 {name=CW_DA
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 1040 -130 0 1 {name=l149 lab=DA}
C {lab_pin.sym} 1040 -70 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 1200 -100 0 0 {name=CW_DB
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 1200 -130 0 1 {name=l151 lab=DB}
C {lab_pin.sym} 1200 -70 0 1 {name=l152 lab=VSS}
C {devices/capa.sym} 1360 -100 0 0 {name=CW_NXA
m=1
value=5f
lvs_ignore=open
}
C {lab_pin.sym} 1360 -130 0 1 {name=l153 lab=NXA}
C {lab_pin.sym} 1360 -70 0 1 {name=l154 lab=VSS}
C {devices/capa.sym} 1520 -100 0 0 {name=CW_NXB
m=1
value=5f
lvs_ignore=open
}
C {lab_pin.sym} 1520 -130 0 1 {name=l155 lab=NXB}
C {lab_pin.sym} 1520 -70 0 1 {name=l156 lab=VSS}
