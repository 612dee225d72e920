v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL} 540 -650 0 0 0.4 0.4 {}
T {10 uA tail, I31/IB = 2K25/K15} 540 -615 0 0 0.25 0.25 {}
T {INPUT PAIR} 340 -440 0 0 0.4 0.4 {}
T {pair gm sets 2 MHz crossover} 340 -405 0 0 0.25 0.25 {}
T {MIRROR LOAD} 720 -290 0 0 0.4 0.4 {}
T {at tail current density} 720 -255 0 0 0.25 0.25 {}
T {no systematic offset} 720 -235 0 0 0.25 0.25 {}
T {L FILTER} 960 -720 0 0 0.4 0.4 {}
T {L pole near 150 kHz, start-up at full current} 960 -470 0 0 0.25 0.25 {}
T {CF: four 25u x 25u units (50u x 50u)} 960 -450 0 0 0.25 0.25 {}
T {WIRE LOADS (ESTIMATES)} 260 -100 0 0 0.4 0.4 {}
N 460 -610 460 -570 {lab=VDD}
N 340 -540 420 -540 {lab=VBP}
N 460 -510 460 -460 {lab=S}
N 260 -460 460 -460 {lab=S}
N 460 -460 620 -460 {lab=S}
N 260 -460 260 -430 {lab=S}
N 620 -460 620 -430 {lab=S}
N 60 -400 220 -400 {lab=D16}
N 260 -370 260 -300 {lab=D23}
N 260 -300 260 -250 {lab=D23}
N 260 -300 440 -300 {lab=D23}
N 440 -300 440 -220 {lab=D23}
N 300 -220 440 -220 {lab=D23}
N 440 -220 580 -220 {lab=D23}
N 620 -370 620 -320 {lab=OUT}
N 620 -320 620 -250 {lab=OUT}
N 620 -320 1020 -320 {lab=OUT}
N 260 -190 260 -150 {lab=VSS}
N 620 -190 620 -150 {lab=VSS}
N 200 -150 260 -150 {lab=VSS}
N 260 -150 620 -150 {lab=VSS}
N 840 -660 920 -660 {lab=L}
N 920 -660 920 -630 {lab=L}
N 660 -400 680 -400 {lab=LF}
N 680 -400 680 -560 {lab=LF}
N 680 -560 920 -560 {lab=LF}
N 920 -570 920 -560 {lab=LF}
N 920 -560 920 -550 {lab=LF}
C {iopin.sym} 460 -610 0 0 {name=p1 lab=VDD}
C {iopin.sym} 200 -150 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 -400 0 0 {name=p3 lab=D16}
C {ipin.sym} 840 -660 0 0 {name=p4 lab=L}
C {opin.sym} 1020 -320 0 0 {name=p5 lab=OUT}
C {ipin.sym} 340 -540 0 0 {name=p6 lab=VBP}
C {sg13g2_pr/rhigh.sym} 920 -600 0 0 {name=RF
w=1u
l=200u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 920 -520 0 1 {name=CF1
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1000 -520 0 1 {name=CF2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1080 -520 0 1 {name=CF3
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1160 -520 0 1 {name=CF4
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 920 -490 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 1000 -550 0 1 {name=l20 lab=LF}
C {lab_pin.sym} 1000 -490 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1080 -550 0 1 {name=l22 lab=LF}
C {lab_pin.sym} 1080 -490 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1160 -550 0 1 {name=l24 lab=LF}
C {lab_pin.sym} 1160 -490 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 680 -560 0 0 {name=l2 lab=LF}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -400 0 0 {name=M23
l=4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -400 0 1 {name=M24
l=4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 260 -460 0 0 {name=l5 lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -540 0 0 {name=M31
l=4u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -540 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -220 0 1 {name=M25
l=2u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -220 0 0 {name=M26
l=2u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 -220 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l9 lab=D23}
C {capa.sym} 300 0 0 0 {name=CW_OUT value=20f lvs_ignore=open}
C {capa.sym} 440 0 0 0 {name=CW_S value=5f lvs_ignore=open}
C {capa.sym} 580 0 0 0 {name=CW_D23 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 440 -30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 440 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 -30 0 0 {name=l15 lab=D23}
C {lab_pin.sym} 580 30 0 0 {name=l16 lab=VSS}
