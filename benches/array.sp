Coltrac array: sixteen columns at a pattern, at full scale and at zero
.param vy=1.6 code=1 mode=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/spice/coltrac_array.spice

xdut VDD 0 Y IREF CTL1 CTL0 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7 Z8 Z9 Z10 Z11 Z12 Z13 Z14 Z15 coltrac_array

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vrefm VDD VREFM 0
Iref VREFM IREFS dc 10u
Rref VREFM IREFS 20meg
Rirefs IREFS IREF 1k
Vy YS 0 {vy}
Ry YS Y 1k
Cy Y 0 0.2p
Vctl1 CTL1 0 {vdd*floor(code/2)}
Vctl0 CTL0 0 {vdd*(code-2*floor(code/2))}
Vmid VMID 0 1.65

* COLUMN CURRENTS
* mode 0 is the pattern, 1 every column at +FS, 2 at -FS, 3 at zero
.param ix0 = {mode == 0 ? -200.0 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix1 = {mode == 0 ? -13.3 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix2 = {mode == 0 ? 173.3 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix3 = {mode == 0 ? -66.7 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix4 = {mode == 0 ? 120.0 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix5 = {mode == 0 ? -120.0 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix6 = {mode == 0 ? 66.7 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix7 = {mode == 0 ? -173.3 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix8 = {mode == 0 ? 13.3 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix9 = {mode == 0 ? 200.0 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix10 = {mode == 0 ? -40.0 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix11 = {mode == 0 ? 146.7 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix12 = {mode == 0 ? -93.3 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix13 = {mode == 0 ? 93.3 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix14 = {mode == 0 ? -146.7 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}
.param ix15 = {mode == 0 ? 40.0 : (mode == 1 ? 200 : (mode == 2 ? -200 : 0))}

* COLUMNS AND LOADS
Ix0 0 XI0 dc {ix0*1u}
Rcol0 XI0 YS 100meg
Vxm0 XI0 X0 0
Cx0 X0 0 5p
Vzm0 ZL0 Z0 0
Rz0 ZL0 VMID 2k
Cz0 ZL0 VMID 1p
Ix1 0 XI1 dc {ix1*1u}
Rcol1 XI1 YS 100meg
Vxm1 XI1 X1 0
Cx1 X1 0 5p
Vzm1 ZL1 Z1 0
Rz1 ZL1 VMID 2k
Cz1 ZL1 VMID 1p
Ix2 0 XI2 dc {ix2*1u}
Rcol2 XI2 YS 100meg
Vxm2 XI2 X2 0
Cx2 X2 0 5p
Vzm2 ZL2 Z2 0
Rz2 ZL2 VMID 2k
Cz2 ZL2 VMID 1p
Ix3 0 XI3 dc {ix3*1u}
Rcol3 XI3 YS 100meg
Vxm3 XI3 X3 0
Cx3 X3 0 5p
Vzm3 ZL3 Z3 0
Rz3 ZL3 VMID 2k
Cz3 ZL3 VMID 1p
Ix4 0 XI4 dc {ix4*1u}
Rcol4 XI4 YS 100meg
Vxm4 XI4 X4 0
Cx4 X4 0 5p
Vzm4 ZL4 Z4 0
Rz4 ZL4 VMID 2k
Cz4 ZL4 VMID 1p
Ix5 0 XI5 dc {ix5*1u}
Rcol5 XI5 YS 100meg
Vxm5 XI5 X5 0
Cx5 X5 0 5p
Vzm5 ZL5 Z5 0
Rz5 ZL5 VMID 2k
Cz5 ZL5 VMID 1p
Ix6 0 XI6 dc {ix6*1u}
Rcol6 XI6 YS 100meg
Vxm6 XI6 X6 0
Cx6 X6 0 5p
Vzm6 ZL6 Z6 0
Rz6 ZL6 VMID 2k
Cz6 ZL6 VMID 1p
Ix7 0 XI7 dc {ix7*1u}
Rcol7 XI7 YS 100meg
Vxm7 XI7 X7 0
Cx7 X7 0 5p
Vzm7 ZL7 Z7 0
Rz7 ZL7 VMID 2k
Cz7 ZL7 VMID 1p
Ix8 0 XI8 dc {ix8*1u}
Rcol8 XI8 YS 100meg
Vxm8 XI8 X8 0
Cx8 X8 0 5p
Vzm8 ZL8 Z8 0
Rz8 ZL8 VMID 2k
Cz8 ZL8 VMID 1p
Ix9 0 XI9 dc {ix9*1u}
Rcol9 XI9 YS 100meg
Vxm9 XI9 X9 0
Cx9 X9 0 5p
Vzm9 ZL9 Z9 0
Rz9 ZL9 VMID 2k
Cz9 ZL9 VMID 1p
Ix10 0 XI10 dc {ix10*1u}
Rcol10 XI10 YS 100meg
Vxm10 XI10 X10 0
Cx10 X10 0 5p
Vzm10 ZL10 Z10 0
Rz10 ZL10 VMID 2k
Cz10 ZL10 VMID 1p
Ix11 0 XI11 dc {ix11*1u}
Rcol11 XI11 YS 100meg
Vxm11 XI11 X11 0
Cx11 X11 0 5p
Vzm11 ZL11 Z11 0
Rz11 ZL11 VMID 2k
Cz11 ZL11 VMID 1p
Ix12 0 XI12 dc {ix12*1u}
Rcol12 XI12 YS 100meg
Vxm12 XI12 X12 0
Cx12 X12 0 5p
Vzm12 ZL12 Z12 0
Rz12 ZL12 VMID 2k
Cz12 ZL12 VMID 1p
Ix13 0 XI13 dc {ix13*1u}
Rcol13 XI13 YS 100meg
Vxm13 XI13 X13 0
Cx13 X13 0 5p
Vzm13 ZL13 Z13 0
Rz13 ZL13 VMID 2k
Cz13 ZL13 VMID 1p
Ix14 0 XI14 dc {ix14*1u}
Rcol14 XI14 YS 100meg
Vxm14 XI14 X14 0
Cx14 X14 0 5p
Vzm14 ZL14 Z14 0
Rz14 ZL14 VMID 2k
Cz14 ZL14 VMID 1p
Ix15 0 XI15 dc {ix15*1u}
Rcol15 XI15 YS 100meg
Vxm15 XI15 X15 0
Cx15 X15 0 5p
Vzm15 ZL15 Z15 0
Rz15 ZL15 VMID 2k
Cz15 ZL15 VMID 1p

.control
option reltol=1e-6
op
echo done
.endc
.end
