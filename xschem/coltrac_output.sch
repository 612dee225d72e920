v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS TAIL N = 3} -60 -940 0 0 0.4 0.4 {}
T {sources on VDDT and VSST, tied to the rails one level up} -60 -910 0 0 0.25 0.25 {}
T {PMOS unit of N = 3} -60 -730 0 0 0.25 0.25 {}
T {area for Iz offset sigma} 220 -730 0 0 0.25 0.25 {}
T {L=4u for matching} 500 -730 0 0 0.25 0.25 {}
T {mirror input, one unit} 780 -730 0 0 0.25 0.25 {}
T {Miller across M18, upper loop} 1080 -730 0 0 0.25 0.25 {}
T {39u x 39u as four 19.5u units} 1080 -710 0 0 0.25 0.25 {}
T {FCS PAIRS} -60 -640 0 0 0.4 0.4 {}
T {twice NMOS width} 80 -430 0 0 0.25 0.25 {}
T {twice NMOS width} 360 -430 0 0 0.25 0.25 {}
T {short L for speed} 80 -180 0 0 0.25 0.25 {}
T {short L for speed} 360 -180 0 0 0.25 0.25 {}
T {NMOS TAIL N = 3} -60 -140 0 0 0.4 0.4 {}
T {one unit of N = 3} -60 70 0 0 0.25 0.25 {}
T {L=4u for matching} 220 70 0 0 0.25 0.25 {}
T {area for Iz offset sigma} 500 70 0 0 0.25 0.25 {}
T {mirror input, one unit} 780 70 0 0 0.25 0.25 {}
T {Miller across M16, lower loop} 1080 70 0 0 0.25 0.25 {}
T {36u x 36u as four 18u units} 1080 90 0 0 0.25 0.25 {}
T {SERIES PATH} 1060 -640 0 0 0.4 0.4 {}
T {pair A, body at source} 1060 -430 0 0 0.25 0.25 {}
T {pair B, body at source} 1340 -430 0 0 0.25 0.25 {}
T {twice NMOS width} 1060 -180 0 0 0.25 0.25 {}
T {twice NMOS width} 1340 -180 0 0 0.25 0.25 {}
T {UP SHIFTER} 1900 -940 0 0 0.4 0.4 {}
T {rppd, flat tempco idle shift} 2200 -730 0 0 0.25 0.25 {}
T {drive filter pole} 2480 -730 0 0 0.25 0.25 {}
T {drive filter pole} 2760 -730 0 0 0.25 0.25 {}
T {degenerated, gain from R ratio} 1900 -480 0 0 0.25 0.25 {}
T {degenerated, gain from R ratio} 2180 -480 0 0 0.25 0.25 {}
T {4 uA shifter tail} 2040 -230 0 0 0.25 0.25 {}
T {simple mirror, a cascode only just fits} 2040 -210 0 0 0.25 0.25 {}
T {DOWN SHIFTER} 1900 -190 0 0 0.4 0.4 {}
T {rhigh falls when hot} 1700 -340 0 0 0.25 0.25 {}
T {and lifts the gain} 1700 -320 0 0 0.25 0.25 {}
T {rhigh falls when hot} 1700 140 0 0 0.25 0.25 {}
T {and lifts the gain} 1700 160 0 0 0.25 0.25 {}
T {4 uA shifter tail} 2040 20 0 0 0.25 0.25 {}
T {simple mirror, 0.28 V at ss_3v0_m40c} 2040 40 0 0 0.25 0.25 {}
T {degenerated, gain from R ratio} 1900 270 0 0 0.25 0.25 {}
T {degenerated, gain from R ratio} 2180 270 0 0 0.25 0.25 {}
T {rppd, flat tempco idle shift} 2200 520 0 0 0.25 0.25 {}
T {drive filter pole} 2480 270 0 0 0.25 0.25 {}
T {drive filter pole} 2760 270 0 0 0.25 0.25 {}
T {REPLICA SHIFTERS} 3300 -940 0 0 0.4 0.4 {}
T {copy of RSA} 3600 -730 0 0 0.25 0.25 {}
T {copy of MSA1} 3300 -480 0 0 0.25 0.25 {}
T {copy of MSA2} 3580 -480 0 0 0.25 0.25 {}
T {copy of MSAT} 3440 -230 0 0 0.25 0.25 {}
T {copy of MSBT} 3440 20 0 0 0.25 0.25 {}
T {simple mirror, as MSBT} 3440 40 0 0 0.25 0.25 {}
T {copy of MSB1} 3300 270 0 0 0.25 0.25 {}
T {copy of MSB2} 3580 270 0 0 0.25 0.25 {}
T {copy of RSB} 3600 520 0 0 0.25 0.25 {}
T {REPLICA PAIRS AT ONE QUARTER} 4140 -940 0 0 0.4 0.4 {}
T {quarter of M19, carries IQ} 4140 -730 0 0 0.25 0.25 {}
T {quarter of M20} 4140 -480 0 0 0.25 0.25 {}
T {quarter of M22, carries IQ} 4420 -480 0 0 0.25 0.25 {}
T {quarter of M21} 4420 -730 0 0 0.25 0.25 {}
T {IQ LEGS} 4140 -190 0 0 0.4 0.4 {}
T {code 0 to 3 gives 1 to 4 units} 4140 -150 0 0 0.25 0.25 {}
T {IQ mirror input} 4980 20 0 0 0.25 0.25 {}
T {mirror IQ into VCN} 5260 20 0 0 0.25 0.25 {}
T {simple mirror, 0.27 V at ss_3v0_m40c} 5260 40 0 0 0.25 0.25 {}
T {CTL0 switch, minimum L} 4420 270 0 0 0.25 0.25 {}
T {CTL1 switch, minimum L} 4700 270 0 0 0.25 0.25 {}
T {one IQ unit, always on} 4140 520 0 0 0.25 0.25 {}
T {VCP legs simple, a cascode only just fits} 4140 540 0 0 0.25 0.25 {}
T {one IQ unit} 4420 520 0 0 0.25 0.25 {}
T {two IQ units} 4700 520 0 0 0.25 0.25 {}
T {CTL0 switch, minimum L} 5260 270 0 0 0.25 0.25 {}
T {CTL1 switch, minimum L} 5540 270 0 0 0.25 0.25 {}
T {one IQ unit, always on} 4980 520 0 0 0.25 0.25 {}
T {one IQ unit} 5260 520 0 0 0.25 0.25 {}
T {two IQ units} 5540 520 0 0 0.25 0.25 {}
T {WIRE LOADS (ESTIMATES)} -60 210 0 0 0.4 0.4 {}
N 20 -830 20 -850 {lab=VDDT}
N 20 -770 20 -750 {lab=U}
N -20 -800 -40 -800 {lab=PG}
N 20 -800 100 -800 {lab=VDD}
N 300 -830 300 -850 {lab=VDDT}
N 300 -770 300 -750 {lab=U}
N 260 -800 240 -800 {lab=PG}
N 300 -800 380 -800 {lab=VDD}
N 580 -830 580 -850 {lab=VDDT}
N 580 -770 580 -750 {lab=U}
N 540 -800 520 -800 {lab=PG}
N 580 -800 660 -800 {lab=VDD}
N 860 -830 860 -850 {lab=VDDT}
N 860 -770 860 -750 {lab=D18}
N 820 -800 800 -800 {lab=PG}
N 860 -800 940 -800 {lab=VDD}
N 1140 -830 1140 -850 {lab=PG}
N 1140 -770 1140 -750 {lab=D18}
N 1220 -830 1220 -850 {lab=PG}
N 1220 -770 1220 -750 {lab=D18}
N 1300 -830 1300 -850 {lab=PG}
N 1300 -770 1300 -750 {lab=D18}
N 1380 -830 1380 -850 {lab=PG}
N 1380 -770 1380 -750 {lab=D18}
N 160 -530 160 -550 {lab=U}
N 160 -470 160 -450 {lab=X}
N 120 -500 100 -500 {lab=G}
N 160 -500 240 -500 {lab=VDD}
N 440 -530 440 -550 {lab=U}
N 440 -470 440 -450 {lab=Z}
N 400 -500 380 -500 {lab=VR}
N 440 -500 520 -500 {lab=VDD}
N 160 -280 160 -300 {lab=X}
N 160 -220 160 -200 {lab=L}
N 120 -250 100 -250 {lab=G}
N 160 -250 240 -250 {lab=VSS}
N 440 -280 440 -300 {lab=Z}
N 440 -220 440 -200 {lab=L}
N 400 -250 380 -250 {lab=VR}
N 440 -250 520 -250 {lab=VSS}
N 20 -30 20 -50 {lab=L}
N 20 30 20 50 {lab=VSST}
N -20 0 -40 0 {lab=NG}
N 20 0 100 0 {lab=VSS}
N 300 -30 300 -50 {lab=L}
N 300 30 300 50 {lab=VSST}
N 260 0 240 0 {lab=NG}
N 300 0 380 0 {lab=VSS}
N 580 -30 580 -50 {lab=L}
N 580 30 580 50 {lab=VSST}
N 540 0 520 0 {lab=NG}
N 580 0 660 0 {lab=VSS}
N 860 -30 860 -50 {lab=D16}
N 860 30 860 50 {lab=VSST}
N 820 0 800 0 {lab=NG}
N 860 0 940 0 {lab=VSS}
N 1140 -30 1140 -50 {lab=NG}
N 1140 30 1140 50 {lab=D16}
N 1220 -30 1220 -50 {lab=NG}
N 1220 30 1220 50 {lab=D16}
N 1300 -30 1300 -50 {lab=NG}
N 1300 30 1300 50 {lab=D16}
N 1380 -30 1380 -50 {lab=NG}
N 1380 30 1380 50 {lab=D16}
N 1140 -530 1140 -550 {lab=D18}
N 1140 -470 1140 -450 {lab=NA}
N 1100 -500 1080 -500 {lab=GAF}
N 1140 -500 1220 -500 {lab=VSS}
N 1420 -530 1420 -550 {lab=D18}
N 1420 -470 1420 -450 {lab=NB}
N 1380 -500 1360 -500 {lab=VCN}
N 1420 -500 1500 -500 {lab=VSS}
N 1140 -280 1140 -300 {lab=NA}
N 1140 -220 1140 -200 {lab=D16}
N 1100 -250 1080 -250 {lab=VCP}
N 1140 -250 1220 -250 {lab=NA}
N 1420 -280 1420 -300 {lab=NB}
N 1420 -220 1420 -200 {lab=D16}
N 1380 -250 1360 -250 {lab=GBF}
N 1420 -250 1500 -250 {lab=NB}
N 2260 -830 2260 -850 {lab=VDD}
N 2260 -770 2260 -750 {lab=GA}
N 2540 -830 2540 -850 {lab=GA}
N 2540 -770 2540 -750 {lab=GAF}
N 2820 -830 2820 -850 {lab=GAF}
N 2820 -770 2820 -750 {lab=VSS}
N 1980 -580 1980 -600 {lab=VDD}
N 1980 -520 1980 -500 {lab=SA1}
N 1940 -550 1920 -550 {lab=G}
N 1980 -550 2060 -550 {lab=VSS}
N 2260 -580 2260 -600 {lab=GA}
N 2260 -520 2260 -500 {lab=SA2}
N 2220 -550 2200 -550 {lab=VR}
N 2260 -550 2340 -550 {lab=VSS}
N 2120 -330 2120 -350 {lab=SA}
N 2120 -270 2120 -250 {lab=VSS}
N 2080 -300 2060 -300 {lab=VBN}
N 2120 -300 2200 -300 {lab=VSS}
N 2120 -80 2120 -100 {lab=VDD}
N 2120 -20 2120 0 {lab=SB}
N 2080 -50 2060 -50 {lab=VBP}
N 2120 -50 2200 -50 {lab=VDD}
N 1980 170 1980 150 {lab=SB1}
N 1980 230 1980 250 {lab=VSS}
N 1940 200 1920 200 {lab=G}
N 1980 200 2060 200 {lab=VDD}
N 2260 170 2260 150 {lab=SB2}
N 2260 230 2260 250 {lab=GB}
N 2220 200 2200 200 {lab=VR}
N 2260 200 2340 200 {lab=VDD}
N 2260 420 2260 400 {lab=GB}
N 2260 480 2260 500 {lab=VSS}
N 2540 170 2540 150 {lab=GB}
N 2540 230 2540 250 {lab=GBF}
N 2820 170 2820 150 {lab=GBF}
N 2820 230 2820 250 {lab=VSS}
N 3660 -830 3660 -850 {lab=VDD}
N 3660 -770 3660 -750 {lab=GAR}
N 3380 -580 3380 -600 {lab=VDD}
N 3380 -520 3380 -500 {lab=SAR1}
N 3340 -550 3320 -550 {lab=VR}
N 3380 -550 3460 -550 {lab=VSS}
N 3660 -580 3660 -600 {lab=GAR}
N 3660 -520 3660 -500 {lab=SAR2}
N 3620 -550 3600 -550 {lab=VR}
N 3660 -550 3740 -550 {lab=VSS}
N 3520 -330 3520 -350 {lab=SAR}
N 3520 -270 3520 -250 {lab=VSS}
N 3480 -300 3460 -300 {lab=VBN}
N 3520 -300 3600 -300 {lab=VSS}
N 3520 -80 3520 -100 {lab=VDD}
N 3520 -20 3520 0 {lab=SBR}
N 3480 -50 3460 -50 {lab=VBP}
N 3520 -50 3600 -50 {lab=VDD}
N 3380 170 3380 150 {lab=SBR1}
N 3380 230 3380 250 {lab=VSS}
N 3340 200 3320 200 {lab=VR}
N 3380 200 3460 200 {lab=VDD}
N 3660 170 3660 150 {lab=SBR2}
N 3660 230 3660 250 {lab=GBR}
N 3620 200 3600 200 {lab=VR}
N 3660 200 3740 200 {lab=VDD}
N 3660 420 3660 400 {lab=GBR}
N 3660 480 3660 500 {lab=VSS}
N 4220 -830 4220 -850 {lab=VDD}
N 4220 -770 4220 -750 {lab=NAR}
N 4180 -800 4160 -800 {lab=GAR}
N 4220 -800 4300 -800 {lab=VSS}
N 4220 -580 4220 -600 {lab=NAR}
N 4220 -520 4220 -500 {lab=VCP}
N 4180 -550 4160 -550 {lab=VCP}
N 4220 -550 4300 -550 {lab=NAR}
N 4500 -580 4500 -600 {lab=NBR}
N 4500 -520 4500 -500 {lab=VSS}
N 4460 -550 4440 -550 {lab=GBR}
N 4500 -550 4580 -550 {lab=NBR}
N 4500 -830 4500 -850 {lab=VCN}
N 4500 -770 4500 -750 {lab=NBR}
N 4460 -800 4440 -800 {lab=VCN}
N 4500 -800 4580 -800 {lab=VSS}
N 5060 -80 5060 -100 {lab=VDD}
N 5060 -20 5060 0 {lab=QB}
N 5020 -50 5000 -50 {lab=QB}
N 5060 -50 5140 -50 {lab=VDD}
N 5340 -80 5340 -100 {lab=VDD}
N 5340 -20 5340 0 {lab=VCN}
N 5300 -50 5280 -50 {lab=QB}
N 5340 -50 5420 -50 {lab=VDD}
N 4500 170 4500 150 {lab=VCP}
N 4500 230 4500 250 {lab=QA1}
N 4460 200 4440 200 {lab=CTL0}
N 4500 200 4580 200 {lab=VSS}
N 4780 170 4780 150 {lab=VCP}
N 4780 230 4780 250 {lab=QA2}
N 4740 200 4720 200 {lab=CTL1}
N 4780 200 4860 200 {lab=VSS}
N 4220 420 4220 400 {lab=VCP}
N 4220 480 4220 500 {lab=VSS}
N 4180 450 4160 450 {lab=VBN}
N 4220 450 4300 450 {lab=VSS}
N 4500 420 4500 400 {lab=QA1}
N 4500 480 4500 500 {lab=VSS}
N 4460 450 4440 450 {lab=VBN}
N 4500 450 4580 450 {lab=VSS}
N 4780 420 4780 400 {lab=QA2}
N 4780 480 4780 500 {lab=VSS}
N 4740 450 4720 450 {lab=VBN}
N 4780 450 4860 450 {lab=VSS}
N 5340 170 5340 150 {lab=QB}
N 5340 230 5340 250 {lab=QB1}
N 5300 200 5280 200 {lab=CTL0}
N 5340 200 5420 200 {lab=VSS}
N 5620 170 5620 150 {lab=QB}
N 5620 230 5620 250 {lab=QB2}
N 5580 200 5560 200 {lab=CTL1}
N 5620 200 5700 200 {lab=VSS}
N 5060 420 5060 400 {lab=QB}
N 5060 480 5060 500 {lab=VSS}
N 5020 450 5000 450 {lab=VBN}
N 5060 450 5140 450 {lab=VSS}
N 5340 420 5340 400 {lab=QB1}
N 5340 480 5340 500 {lab=VSS}
N 5300 450 5280 450 {lab=VBN}
N 5340 450 5420 450 {lab=VSS}
N 5620 420 5620 400 {lab=QB2}
N 5620 480 5620 500 {lab=VSS}
N 5580 450 5560 450 {lab=VBN}
N 5620 450 5700 450 {lab=VSS}
N 20 320 20 300 {lab=X}
N 20 380 20 400 {lab=VSS}
N 150 320 150 300 {lab=Z}
N 150 380 150 400 {lab=VSS}
N 280 320 280 300 {lab=L}
N 280 380 280 400 {lab=VSS}
N 410 320 410 300 {lab=U}
N 410 380 410 400 {lab=VSS}
N 540 320 540 300 {lab=G}
N 540 380 540 400 {lab=VSS}
N 670 320 670 300 {lab=NG}
N 670 380 670 400 {lab=VSS}
N 800 320 800 300 {lab=PG}
N 800 380 800 400 {lab=VSS}
N 930 320 930 300 {lab=D16}
N 930 380 930 400 {lab=VSS}
N 1060 320 1060 300 {lab=D18}
N 1060 380 1060 400 {lab=VSS}
N 1190 320 1190 300 {lab=GAF}
N 1190 380 1190 400 {lab=VSS}
N 1320 320 1320 300 {lab=GBF}
N 1320 380 1320 400 {lab=VSS}
N 1450 320 1450 300 {lab=VCP}
N 1450 380 1450 400 {lab=VSS}
N 1580 320 1580 300 {lab=VCN}
N 1580 380 1580 400 {lab=VSS}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -620 0 0 {name=p3 lab=G}
C {iopin.sym} -380 -580 0 0 {name=p4 lab=X}
C {iopin.sym} -380 -540 0 0 {name=p5 lab=Z}
C {ipin.sym} -500 -500 0 0 {name=p6 lab=VR}
C {opin.sym} -380 -460 0 0 {name=p7 lab=L}
C {opin.sym} -380 -420 0 0 {name=p8 lab=U}
C {opin.sym} -380 -380 0 0 {name=p9 lab=D16}
C {opin.sym} -380 -340 0 0 {name=p10 lab=D18}
C {ipin.sym} -500 -300 0 0 {name=p11 lab=NG}
C {ipin.sym} -500 -260 0 0 {name=p12 lab=PG}
C {ipin.sym} -500 -220 0 0 {name=p13 lab=CTL1}
C {ipin.sym} -500 -180 0 0 {name=p14 lab=CTL0}
C {ipin.sym} -500 -140 0 0 {name=p15 lab=VBN}
C {ipin.sym} -500 -100 0 0 {name=p16 lab=VBP}
C {iopin.sym} -380 -60 0 0 {name=p17 lab=VDDT}
C {iopin.sym} -380 -20 0 0 {name=p18 lab=VSST}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M17A
l=4u
w=128u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -850 0 1 {name=l1 lab=VDDT}
C {lab_pin.sym} 20 -750 0 1 {name=l2 lab=U}
C {lab_pin.sym} -40 -800 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 100 -800 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -800 0 0 {name=M17B
l=4u
w=128u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -850 0 1 {name=l5 lab=VDDT}
C {lab_pin.sym} 300 -750 0 1 {name=l6 lab=U}
C {lab_pin.sym} 240 -800 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 380 -800 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -800 0 0 {name=M17C
l=4u
w=128u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -850 0 1 {name=l9 lab=VDDT}
C {lab_pin.sym} 580 -750 0 1 {name=l10 lab=U}
C {lab_pin.sym} 520 -800 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 660 -800 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -800 0 0 {name=M18
l=4u
w=128u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -850 0 1 {name=l13 lab=VDDT}
C {lab_pin.sym} 860 -750 0 1 {name=l14 lab=D18}
C {lab_pin.sym} 800 -800 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 940 -800 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1140 -800 0 0 {name=CCU1
model=cap_cmim
w=19.5u
l=19.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1220 -800 0 0 {name=CCU2
model=cap_cmim
w=19.5u
l=19.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 -800 0 0 {name=CCU3
model=cap_cmim
w=19.5u
l=19.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1380 -800 0 0 {name=CCU4
model=cap_cmim
w=19.5u
l=19.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 -850 0 1 {name=l230 lab=PG}
C {lab_pin.sym} 1140 -750 0 1 {name=l231 lab=D18}
C {lab_pin.sym} 1220 -850 0 1 {name=l232 lab=PG}
C {lab_pin.sym} 1220 -750 0 1 {name=l233 lab=D18}
C {lab_pin.sym} 1300 -850 0 1 {name=l234 lab=PG}
C {lab_pin.sym} 1300 -750 0 1 {name=l235 lab=D18}
C {lab_pin.sym} 1380 -850 0 1 {name=l236 lab=PG}
C {lab_pin.sym} 1380 -750 0 1 {name=l237 lab=D18}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -500 0 0 {name=M13
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 -550 0 1 {name=l19 lab=U}
C {lab_pin.sym} 160 -450 0 1 {name=l20 lab=X}
C {lab_pin.sym} 100 -500 0 0 {name=l21 lab=G}
C {lab_pin.sym} 240 -500 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -500 0 0 {name=M14
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -550 0 1 {name=l23 lab=U}
C {lab_pin.sym} 440 -450 0 1 {name=l24 lab=Z}
C {lab_pin.sym} 380 -500 0 0 {name=l25 lab=VR}
C {lab_pin.sym} 520 -500 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -250 0 0 {name=M11
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -300 0 1 {name=l27 lab=X}
C {lab_pin.sym} 160 -200 0 1 {name=l28 lab=L}
C {lab_pin.sym} 100 -250 0 0 {name=l29 lab=G}
C {lab_pin.sym} 240 -250 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -250 0 0 {name=M12
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -300 0 1 {name=l31 lab=Z}
C {lab_pin.sym} 440 -200 0 1 {name=l32 lab=L}
C {lab_pin.sym} 380 -250 0 0 {name=l33 lab=VR}
C {lab_pin.sym} 520 -250 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M15A
l=4u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l35 lab=L}
C {lab_pin.sym} 20 50 0 1 {name=l36 lab=VSST}
C {lab_pin.sym} -40 0 0 0 {name=l37 lab=NG}
C {lab_pin.sym} 100 0 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M15B
l=4u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -50 0 1 {name=l39 lab=L}
C {lab_pin.sym} 300 50 0 1 {name=l40 lab=VSST}
C {lab_pin.sym} 240 0 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 380 0 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M15C
l=4u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=l43 lab=L}
C {lab_pin.sym} 580 50 0 1 {name=l44 lab=VSST}
C {lab_pin.sym} 520 0 0 0 {name=l45 lab=NG}
C {lab_pin.sym} 660 0 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M16
l=4u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -50 0 1 {name=l47 lab=D16}
C {lab_pin.sym} 860 50 0 1 {name=l48 lab=VSST}
C {lab_pin.sym} 800 0 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 940 0 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=CCL1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1220 0 0 0 {name=CCL2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CCL3
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=CCL4
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 -50 0 1 {name=l240 lab=NG}
C {lab_pin.sym} 1140 50 0 1 {name=l241 lab=D16}
C {lab_pin.sym} 1220 -50 0 1 {name=l242 lab=NG}
C {lab_pin.sym} 1220 50 0 1 {name=l243 lab=D16}
C {lab_pin.sym} 1300 -50 0 1 {name=l244 lab=NG}
C {lab_pin.sym} 1300 50 0 1 {name=l245 lab=D16}
C {lab_pin.sym} 1380 -50 0 1 {name=l246 lab=NG}
C {lab_pin.sym} 1380 50 0 1 {name=l247 lab=D16}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -500 0 0 {name=M19
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -550 0 1 {name=l53 lab=D18}
C {lab_pin.sym} 1140 -450 0 1 {name=l54 lab=NA}
C {lab_pin.sym} 1080 -500 0 0 {name=l55 lab=GAF}
C {lab_pin.sym} 1220 -500 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -500 0 0 {name=M21
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -550 0 1 {name=l57 lab=D18}
C {lab_pin.sym} 1420 -450 0 1 {name=l58 lab=NB}
C {lab_pin.sym} 1360 -500 0 0 {name=l59 lab=VCN}
C {lab_pin.sym} 1500 -500 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -250 0 0 {name=M20
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -300 0 1 {name=l61 lab=NA}
C {lab_pin.sym} 1140 -200 0 1 {name=l62 lab=D16}
C {lab_pin.sym} 1080 -250 0 0 {name=l63 lab=VCP}
C {lab_pin.sym} 1220 -250 0 1 {name=l64 lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=M22
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -300 0 1 {name=l65 lab=NB}
C {lab_pin.sym} 1420 -200 0 1 {name=l66 lab=D16}
C {lab_pin.sym} 1360 -250 0 0 {name=l67 lab=GBF}
C {lab_pin.sym} 1500 -250 0 1 {name=l68 lab=NB}
C {sg13g2_pr/rppd.sym} 2260 -800 0 0 {name=RSA
w=0.5u
l=750u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2260 -850 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2260 -750 0 1 {name=l70 lab=GA}
C {sg13g2_pr/rhigh.sym} 2540 -800 0 0 {name=RFA
w=1u
l=100u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2540 -850 0 1 {name=l71 lab=GA}
C {lab_pin.sym} 2540 -750 0 1 {name=l72 lab=GAF}
C {sg13g2_pr/cap_cmim.sym} 2820 -800 0 0 {name=CFA
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2820 -850 0 1 {name=l73 lab=GAF}
C {lab_pin.sym} 2820 -750 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -550 0 0 {name=MSA1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -600 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1980 -500 0 1 {name=l76 lab=SA1}
C {lab_pin.sym} 1920 -550 0 0 {name=l77 lab=G}
C {lab_pin.sym} 2060 -550 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -550 0 0 {name=MSA2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -600 0 1 {name=l79 lab=GA}
C {lab_pin.sym} 2260 -500 0 1 {name=l80 lab=SA2}
C {lab_pin.sym} 2200 -550 0 0 {name=l81 lab=VR}
C {lab_pin.sym} 2340 -550 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -300 0 0 {name=MSAT
l=4u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -350 0 1 {name=l83 lab=SA}
C {lab_pin.sym} 2120 -250 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2060 -300 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 2200 -300 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -50 0 0 {name=MSBT
l=4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -100 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l88 lab=SB}
C {lab_pin.sym} 2060 -50 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 2200 -50 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 200 0 0 {name=MSB1
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 150 0 1 {name=l91 lab=SB1}
C {lab_pin.sym} 1980 250 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1920 200 0 0 {name=l93 lab=G}
C {lab_pin.sym} 2060 200 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 200 0 0 {name=MSB2
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 150 0 1 {name=l95 lab=SB2}
C {lab_pin.sym} 2260 250 0 1 {name=l96 lab=GB}
C {lab_pin.sym} 2200 200 0 0 {name=l97 lab=VR}
C {lab_pin.sym} 2340 200 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/rppd.sym} 2260 450 0 0 {name=RSB
w=0.5u
l=750u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2260 400 0 1 {name=l99 lab=GB}
C {lab_pin.sym} 2260 500 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2540 200 0 0 {name=RFB
w=1u
l=100u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2540 150 0 1 {name=l101 lab=GB}
C {lab_pin.sym} 2540 250 0 1 {name=l102 lab=GBF}
C {sg13g2_pr/cap_cmim.sym} 2820 200 0 0 {name=CFB
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2820 150 0 1 {name=l103 lab=GBF}
C {lab_pin.sym} 2820 250 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 3660 -800 0 0 {name=RRA
w=0.5u
l=750u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3660 -850 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3660 -750 0 1 {name=l106 lab=GAR}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -550 0 0 {name=MRA1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -600 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3380 -500 0 1 {name=l108 lab=SAR1}
C {lab_pin.sym} 3320 -550 0 0 {name=l109 lab=VR}
C {lab_pin.sym} 3460 -550 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -550 0 0 {name=MRA2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3660 -600 0 1 {name=l111 lab=GAR}
C {lab_pin.sym} 3660 -500 0 1 {name=l112 lab=SAR2}
C {lab_pin.sym} 3600 -550 0 0 {name=l113 lab=VR}
C {lab_pin.sym} 3740 -550 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -300 0 0 {name=MRAT
l=4u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -350 0 1 {name=l115 lab=SAR}
C {lab_pin.sym} 3520 -250 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 3460 -300 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 3600 -300 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -50 0 0 {name=MRBT
l=4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -100 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3520 0 0 1 {name=l120 lab=SBR}
C {lab_pin.sym} 3460 -50 0 0 {name=l121 lab=VBP}
C {lab_pin.sym} 3600 -50 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 200 0 0 {name=MRB1
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 150 0 1 {name=l123 lab=SBR1}
C {lab_pin.sym} 3380 250 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 3320 200 0 0 {name=l125 lab=VR}
C {lab_pin.sym} 3460 200 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 200 0 0 {name=MRB2
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3660 150 0 1 {name=l127 lab=SBR2}
C {lab_pin.sym} 3660 250 0 1 {name=l128 lab=GBR}
C {lab_pin.sym} 3600 200 0 0 {name=l129 lab=VR}
C {lab_pin.sym} 3740 200 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/rppd.sym} 3660 450 0 0 {name=RRB
w=0.5u
l=750u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3660 400 0 1 {name=l131 lab=GBR}
C {lab_pin.sym} 3660 500 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -800 0 0 {name=M19R
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -850 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 4220 -750 0 1 {name=l134 lab=NAR}
C {lab_pin.sym} 4160 -800 0 0 {name=l135 lab=GAR}
C {lab_pin.sym} 4300 -800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -550 0 0 {name=M20R
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -600 0 1 {name=l137 lab=NAR}
C {lab_pin.sym} 4220 -500 0 1 {name=l138 lab=VCP}
C {lab_pin.sym} 4160 -550 0 0 {name=l139 lab=VCP}
C {lab_pin.sym} 4300 -550 0 1 {name=l140 lab=NAR}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -550 0 0 {name=M22R
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4500 -600 0 1 {name=l141 lab=NBR}
C {lab_pin.sym} 4500 -500 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 4440 -550 0 0 {name=l143 lab=GBR}
C {lab_pin.sym} 4580 -550 0 1 {name=l144 lab=NBR}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -800 0 0 {name=M21R
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4500 -850 0 1 {name=l145 lab=VCN}
C {lab_pin.sym} 4500 -750 0 1 {name=l146 lab=NBR}
C {lab_pin.sym} 4440 -800 0 0 {name=l147 lab=VCN}
C {lab_pin.sym} 4580 -800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 -50 0 0 {name=MPB0
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5060 -100 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 5060 0 0 1 {name=l150 lab=QB}
C {lab_pin.sym} 5000 -50 0 0 {name=l151 lab=QB}
C {lab_pin.sym} 5140 -50 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5320 -50 0 0 {name=MPB1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5340 -100 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 5340 0 0 1 {name=l154 lab=VCN}
C {lab_pin.sym} 5280 -50 0 0 {name=l155 lab=QB}
C {lab_pin.sym} 5420 -50 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 200 0 0 {name=MQA1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4500 150 0 1 {name=l157 lab=VCP}
C {lab_pin.sym} 4500 250 0 1 {name=l158 lab=QA1}
C {lab_pin.sym} 4440 200 0 0 {name=l159 lab=CTL0}
C {lab_pin.sym} 4580 200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 200 0 0 {name=MQA2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4780 150 0 1 {name=l161 lab=VCP}
C {lab_pin.sym} 4780 250 0 1 {name=l162 lab=QA2}
C {lab_pin.sym} 4720 200 0 0 {name=l163 lab=CTL1}
C {lab_pin.sym} 4860 200 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 450 0 0 {name=MQA0
l=4u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 400 0 1 {name=l165 lab=VCP}
C {lab_pin.sym} 4220 500 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 4160 450 0 0 {name=l167 lab=VBN}
C {lab_pin.sym} 4300 450 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 450 0 0 {name=MQA1S
l=4u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4500 400 0 1 {name=l169 lab=QA1}
C {lab_pin.sym} 4500 500 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 4440 450 0 0 {name=l171 lab=VBN}
C {lab_pin.sym} 4580 450 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 450 0 0 {name=MQA2S
l=4u
w=11u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4780 400 0 1 {name=l173 lab=QA2}
C {lab_pin.sym} 4780 500 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 4720 450 0 0 {name=l175 lab=VBN}
C {lab_pin.sym} 4860 450 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5320 200 0 0 {name=MQB1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5340 150 0 1 {name=l177 lab=QB}
C {lab_pin.sym} 5340 250 0 1 {name=l178 lab=QB1}
C {lab_pin.sym} 5280 200 0 0 {name=l179 lab=CTL0}
C {lab_pin.sym} 5420 200 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 200 0 0 {name=MQB2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 150 0 1 {name=l181 lab=QB}
C {lab_pin.sym} 5620 250 0 1 {name=l182 lab=QB2}
C {lab_pin.sym} 5560 200 0 0 {name=l183 lab=CTL1}
C {lab_pin.sym} 5700 200 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 450 0 0 {name=MQB0
l=4u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5060 400 0 1 {name=l185 lab=QB}
C {lab_pin.sym} 5060 500 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 5000 450 0 0 {name=l187 lab=VBN}
C {lab_pin.sym} 5140 450 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5320 450 0 0 {name=MQB1S
l=4u
w=5.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5340 400 0 1 {name=l189 lab=QB1}
C {lab_pin.sym} 5340 500 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 5280 450 0 0 {name=l191 lab=VBN}
C {lab_pin.sym} 5420 450 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 450 0 0 {name=MQB2S
l=4u
w=11u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 400 0 1 {name=l193 lab=QB2}
C {lab_pin.sym} 5620 500 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 5560 450 0 0 {name=l195 lab=VBN}
C {lab_pin.sym} 5700 450 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 20 350 0 0 {name=CW_X
m=1
value=50f
lvs_ignore=open
}
C {lab_pin.sym} 20 300 0 1 {name=l197 lab=X}
C {lab_pin.sym} 20 400 0 1 {name=l198 lab=VSS}
C {devices/capa.sym} 150 350 0 0 {name=CW_Z
m=1
value=50f
lvs_ignore=open
}
C {lab_pin.sym} 150 300 0 1 {name=l199 lab=Z}
C {lab_pin.sym} 150 400 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 280 350 0 0 {name=CW_L
m=1
value=40f
lvs_ignore=open
}
C {lab_pin.sym} 280 300 0 1 {name=l201 lab=L}
C {lab_pin.sym} 280 400 0 1 {name=l202 lab=VSS}
C {devices/capa.sym} 410 350 0 0 {name=CW_U
m=1
value=40f
lvs_ignore=open
}
C {lab_pin.sym} 410 300 0 1 {name=l203 lab=U}
C {lab_pin.sym} 410 400 0 1 {name=l204 lab=VSS}
C {devices/capa.sym} 540 350 0 0 {name=CW_G
m=1
value=40f
lvs_ignore=open
}
C {lab_pin.sym} 540 300 0 1 {name=l205 lab=G}
C {lab_pin.sym} 540 400 0 1 {name=l206 lab=VSS}
C {devices/capa.sym} 670 350 0 0 {name=CW_NG
m=1
value=60f
lvs_ignore=open
}
C {lab_pin.sym} 670 300 0 1 {name=l207 lab=NG}
C {lab_pin.sym} 670 400 0 1 {name=l208 lab=VSS}
C {devices/capa.sym} 800 350 0 0 {name=CW_PG
m=1
value=60f
lvs_ignore=open
}
C {lab_pin.sym} 800 300 0 1 {name=l209 lab=PG}
C {lab_pin.sym} 800 400 0 1 {name=l210 lab=VSS}
C {devices/capa.sym} 930 350 0 0 {name=CW_D16
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} 930 300 0 1 {name=l211 lab=D16}
C {lab_pin.sym} 930 400 0 1 {name=l212 lab=VSS}
C {devices/capa.sym} 1060 350 0 0 {name=CW_D18
m=1
value=20f
lvs_ignore=open
}
C {lab_pin.sym} 1060 300 0 1 {name=l213 lab=D18}
C {lab_pin.sym} 1060 400 0 1 {name=l214 lab=VSS}
C {devices/capa.sym} 1190 350 0 0 {name=CW_GAF
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 1190 300 0 1 {name=l215 lab=GAF}
C {lab_pin.sym} 1190 400 0 1 {name=l216 lab=VSS}
C {devices/capa.sym} 1320 350 0 0 {name=CW_GBF
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 1320 300 0 1 {name=l217 lab=GBF}
C {lab_pin.sym} 1320 400 0 1 {name=l218 lab=VSS}
C {devices/capa.sym} 1450 350 0 0 {name=CW_VCP
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 1450 300 0 1 {name=l219 lab=VCP}
C {lab_pin.sym} 1450 400 0 1 {name=l220 lab=VSS}
C {devices/capa.sym} 1580 350 0 0 {name=CW_VCN
m=1
value=10f
lvs_ignore=open
}
C {lab_pin.sym} 1580 300 0 1 {name=l221 lab=VCN}
C {lab_pin.sym} 1580 400 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1860 -400 0 0 {name=RDSA1
w=1u
l=21u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1860 -430 0 1 {name=ld1a lab=SA1}
C {lab_pin.sym} 1860 -370 0 1 {name=ld1b lab=SA}
C {sg13g2_pr/rhigh.sym} 2380 -400 0 0 {name=RDSA2
w=1u
l=21u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2380 -430 0 1 {name=ld2a lab=SA2}
C {lab_pin.sym} 2380 -370 0 1 {name=ld2b lab=SA}
C {sg13g2_pr/rhigh.sym} 3260 -400 0 0 {name=RDRA1
w=1u
l=21u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3260 -430 0 1 {name=ld3a lab=SAR1}
C {lab_pin.sym} 3260 -370 0 1 {name=ld3b lab=SAR}
C {sg13g2_pr/rhigh.sym} 3780 -400 0 0 {name=RDRA2
w=1u
l=21u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3780 -430 0 1 {name=ld4a lab=SAR2}
C {lab_pin.sym} 3780 -370 0 1 {name=ld4b lab=SAR}
C {sg13g2_pr/rhigh.sym} 1860 80 0 0 {name=RDSB1
w=1u
l=26u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1860 50 0 1 {name=ld5a lab=SB1}
C {lab_pin.sym} 1860 110 0 1 {name=ld5b lab=SB}
C {sg13g2_pr/rhigh.sym} 2380 80 0 0 {name=RDSB2
w=1u
l=26u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2380 50 0 1 {name=ld6a lab=SB2}
C {lab_pin.sym} 2380 110 0 1 {name=ld6b lab=SB}
C {sg13g2_pr/rhigh.sym} 3260 80 0 0 {name=RDRB1
w=1u
l=26u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3260 50 0 1 {name=ld7a lab=SBR1}
C {lab_pin.sym} 3260 110 0 1 {name=ld7b lab=SBR}
C {sg13g2_pr/rhigh.sym} 3780 80 0 0 {name=RDRB2
w=1u
l=26u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3780 50 0 1 {name=ld8a lab=SBR2}
C {lab_pin.sym} 3780 110 0 1 {name=ld8b lab=SBR}
