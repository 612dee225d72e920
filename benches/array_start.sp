Coltrac array start-up: sixteen columns with the pattern flowing through a 10 us supply ramp
.param vy=2.0 code=1
.include $ROOT/spice/coltrac.spice
.include $ROOT/spice/coltrac_array.spice

xdut VDD 0 Y IREF CTL1 CTL0 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7 Z8 Z9 Z10 Z11 Z12 Z13 Z14 Z15 coltrac_array

* SUPPLY RAMP AND A REFERENCE THAT FOLLOWS IT
Vdd VDD 0 pwl(0 0 10u {vdd})
Iref VDD IREFS pwl(0 0 10u 10u)
Rref VDD IREFS 20meg
Rirefs IREFS IREF 1k

* Y AND CODE PINS RISE WITH THE SUPPLY
Vy YS 0 pwl(0 0 10u {vy})
Ry YS Y 1k
Cy Y 0 0.2p
Vctl1 CTL1S 0 pwl(0 0 10u {vdd*floor(code/2)})
Vctl0 CTL0S 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
Rctl1 CTL1S CTL1 10k
Rctl0 CTL0S CTL0 10k
Vmid VMID 0 pwl(0 0 10u 1.65)

* COLUMNS AND LOADS
* The array bench's pattern, in uA into X. The column currents flow from t = 0, so
* that every column starts up against its load.
Ix0 0 XI0 dc -200u
Rcol0 XI0 YS 100meg
Vxm0 XI0 X0 0
Cx0 X0 0 5p
Vzm0 ZL0 Z0 0
Rz0 ZL0 VMID 2k
Cz0 ZL0 VMID 1p
Ix1 0 XI1 dc -13.3u
Rcol1 XI1 YS 100meg
Vxm1 XI1 X1 0
Cx1 X1 0 5p
Vzm1 ZL1 Z1 0
Rz1 ZL1 VMID 2k
Cz1 ZL1 VMID 1p
Ix2 0 XI2 dc 173.3u
Rcol2 XI2 YS 100meg
Vxm2 XI2 X2 0
Cx2 X2 0 5p
Vzm2 ZL2 Z2 0
Rz2 ZL2 VMID 2k
Cz2 ZL2 VMID 1p
Ix3 0 XI3 dc -66.7u
Rcol3 XI3 YS 100meg
Vxm3 XI3 X3 0
Cx3 X3 0 5p
Vzm3 ZL3 Z3 0
Rz3 ZL3 VMID 2k
Cz3 ZL3 VMID 1p
Ix4 0 XI4 dc 120u
Rcol4 XI4 YS 100meg
Vxm4 XI4 X4 0
Cx4 X4 0 5p
Vzm4 ZL4 Z4 0
Rz4 ZL4 VMID 2k
Cz4 ZL4 VMID 1p
Ix5 0 XI5 dc -120u
Rcol5 XI5 YS 100meg
Vxm5 XI5 X5 0
Cx5 X5 0 5p
Vzm5 ZL5 Z5 0
Rz5 ZL5 VMID 2k
Cz5 ZL5 VMID 1p
Ix6 0 XI6 dc 66.7u
Rcol6 XI6 YS 100meg
Vxm6 XI6 X6 0
Cx6 X6 0 5p
Vzm6 ZL6 Z6 0
Rz6 ZL6 VMID 2k
Cz6 ZL6 VMID 1p
Ix7 0 XI7 dc -173.3u
Rcol7 XI7 YS 100meg
Vxm7 XI7 X7 0
Cx7 X7 0 5p
Vzm7 ZL7 Z7 0
Rz7 ZL7 VMID 2k
Cz7 ZL7 VMID 1p
Ix8 0 XI8 dc 13.3u
Rcol8 XI8 YS 100meg
Vxm8 XI8 X8 0
Cx8 X8 0 5p
Vzm8 ZL8 Z8 0
Rz8 ZL8 VMID 2k
Cz8 ZL8 VMID 1p
Ix9 0 XI9 dc 200u
Rcol9 XI9 YS 100meg
Vxm9 XI9 X9 0
Cx9 X9 0 5p
Vzm9 ZL9 Z9 0
Rz9 ZL9 VMID 2k
Cz9 ZL9 VMID 1p
Ix10 0 XI10 dc -40u
Rcol10 XI10 YS 100meg
Vxm10 XI10 X10 0
Cx10 X10 0 5p
Vzm10 ZL10 Z10 0
Rz10 ZL10 VMID 2k
Cz10 ZL10 VMID 1p
Ix11 0 XI11 dc 146.7u
Rcol11 XI11 YS 100meg
Vxm11 XI11 X11 0
Cx11 X11 0 5p
Vzm11 ZL11 Z11 0
Rz11 ZL11 VMID 2k
Cz11 ZL11 VMID 1p
Ix12 0 XI12 dc -93.3u
Rcol12 XI12 YS 100meg
Vxm12 XI12 X12 0
Cx12 X12 0 5p
Vzm12 ZL12 Z12 0
Rz12 ZL12 VMID 2k
Cz12 ZL12 VMID 1p
Ix13 0 XI13 dc 93.3u
Rcol13 XI13 YS 100meg
Vxm13 XI13 X13 0
Cx13 X13 0 5p
Vzm13 ZL13 Z13 0
Rz13 ZL13 VMID 2k
Cz13 ZL13 VMID 1p
Ix14 0 XI14 dc -146.7u
Rcol14 XI14 YS 100meg
Vxm14 XI14 X14 0
Cx14 X14 0 5p
Vzm14 ZL14 Z14 0
Rz14 ZL14 VMID 2k
Cz14 ZL14 VMID 1p
Ix15 0 XI15 dc 40u
Rcol15 XI15 YS 100meg
Vxm15 XI15 X15 0
Cx15 X15 0 5p
Vzm15 ZL15 Z15 0
Rz15 ZL15 VMID 2k
Cz15 ZL15 VMID 1p

.control
save i(vzm0) i(vzm1) i(vzm2) i(vzm3) i(vzm4) i(vzm5) i(vzm6) i(vzm7) i(vzm8) i(vzm9) i(vzm10) i(vzm11) i(vzm12) i(vzm13) i(vzm14) i(vzm15) i(vxm0) i(vxm1) i(vxm2) i(vxm3) i(vxm4) i(vxm5) i(vxm6) i(vxm7) i(vxm8) i(vxm9) i(vxm10) i(vxm11) i(vxm12) i(vxm13) i(vxm14) i(vxm15) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(x9) v(x10) v(x11) v(x12) v(x13) v(x14) v(x15) v(y)
* Steps up to 50 ns time the settling within 1 ns of 5 ns steps at ss_3v0_m40c, in
* 40 % of the CPU time.
tran 50n 20u 0 50n uic
let iz0 = i(vzm0)
let ix0 = i(vxm0)
let vxy0 = v(x0) - v(y)
let iz1 = i(vzm1)
let ix1 = i(vxm1)
let vxy1 = v(x1) - v(y)
let iz2 = i(vzm2)
let ix2 = i(vxm2)
let vxy2 = v(x2) - v(y)
let iz3 = i(vzm3)
let ix3 = i(vxm3)
let vxy3 = v(x3) - v(y)
let iz4 = i(vzm4)
let ix4 = i(vxm4)
let vxy4 = v(x4) - v(y)
let iz5 = i(vzm5)
let ix5 = i(vxm5)
let vxy5 = v(x5) - v(y)
let iz6 = i(vzm6)
let ix6 = i(vxm6)
let vxy6 = v(x6) - v(y)
let iz7 = i(vzm7)
let ix7 = i(vxm7)
let vxy7 = v(x7) - v(y)
let iz8 = i(vzm8)
let ix8 = i(vxm8)
let vxy8 = v(x8) - v(y)
let iz9 = i(vzm9)
let ix9 = i(vxm9)
let vxy9 = v(x9) - v(y)
let iz10 = i(vzm10)
let ix10 = i(vxm10)
let vxy10 = v(x10) - v(y)
let iz11 = i(vzm11)
let ix11 = i(vxm11)
let vxy11 = v(x11) - v(y)
let iz12 = i(vzm12)
let ix12 = i(vxm12)
let vxy12 = v(x12) - v(y)
let iz13 = i(vzm13)
let ix13 = i(vxm13)
let vxy13 = v(x13) - v(y)
let iz14 = i(vzm14)
let ix14 = i(vxm14)
let vxy14 = v(x14) - v(y)
let iz15 = i(vzm15)
let ix15 = i(vxm15)
let vxy15 = v(x15) - v(y)
settype notype iz0 ix0 vxy0 iz1 ix1 vxy1 iz2 ix2 vxy2 iz3 ix3 vxy3 iz4 ix4 vxy4 iz5 ix5 vxy5 iz6 ix6 vxy6 iz7 ix7 vxy7 iz8 ix8 vxy8 iz9 ix9 vxy9 iz10 ix10 vxy10 iz11 ix11 vxy11 iz12 ix12 vxy12 iz13 ix13 vxy13 iz14 ix14 vxy14 iz15 ix15 vxy15
write array_start.raw iz0 ix0 vxy0 iz1 ix1 vxy1 iz2 ix2 vxy2 iz3 ix3 vxy3 iz4 ix4 vxy4 iz5 ix5 vxy5 iz6 ix6 vxy6 iz7 ix7 vxy7 iz8 ix8 vxy8 iz9 ix9 vxy9 iz10 ix10 vxy10 iz11 ix11 vxy11 iz12 ix12 vxy12 iz13 ix13 vxy13 iz14 ix14 vxy14 iz15 ix15 vxy15
.endc
.end
