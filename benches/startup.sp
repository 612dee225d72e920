Coltrac startup: output stage after a 10 us supply ramp
.param vy=1.6 code=1 ix_ua=0
.include $ROOT/spice/coltrac.spice

xdut VDD 0 Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDDT VSST VDD 0 coltrac_core

* TAIL STRAPS: three tail units and the mirror input each, so a tail is three quarters
Vtail15 VSST 0 0
Vtail17 VDD VDDT 0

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

* LOADS
Vmid VMID 0 pwl(0 0 10u 1.65)
Vzm ZL Z 0
Rz ZL VMID 2k
Cz ZL VMID 1p
Cx X 0 5p
Ix 0 XI dc {ix_ua*1u}
Rcol XI YS 100meg
Vxm XI X 0

.control
save i(vtail15) i(vtail17) v(x) v(y)
tran 5n 40u 0 5n uic
let i15 = 0.75 * i(vtail15)
let i17 = 0.75 * i(vtail17)
settype notype i15 i17
let vxy = v(x) - v(y)
write startup.raw i15 i17 vxy
.endc
.end
