Coltrac column: full-scale changes and a 20 uA step on a column of kit resistors
.param vy=1.6 code=1
.param swing=0.4 small=0.04 rdrive=1k straps=1
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDD 0 VDDB VSSB coltrac_core

* BOOST STRAPS
* straps=0 opens them for the record without the boost (make column-plot); the
* detector then still loads G as in the product.
Rstrapp VDD VDDB {straps > 0.5 ? 1m : 1T}
Rstrapn VSSB 0 {straps > 0.5 ? 1m : 1T}

* WORD-LINE DRIVER
* Vy, +FS at 1 us, -FS at 4 us, Vy at 7 us, the small step at 10 us
.subckt wordline drive out
Vdrive drive 0 pwl(0 {vy} 1u {vy} 1.005u {vy+swing} 4u {vy+swing} 4.005u {vy-swing}
+ 7u {vy-swing} 7.005u {vy} 10u {vy} 10.005u {vy+small})
Rdrive drive out {rdrive}
.ends

* COLUMN
* rppd of 1u by 120u, sized at tt_3v3_27c for 200.6 uA through 16 rows and their 1 kOhm drivers at 0.4 V
XW1 DRIVE1 W1 wordline
XW2 DRIVE2 W2 wordline
XW3 DRIVE3 W3 wordline
XW4 DRIVE4 W4 wordline
XW5 DRIVE5 W5 wordline
XW6 DRIVE6 W6 wordline
XW7 DRIVE7 W7 wordline
XW8 DRIVE8 W8 wordline
XW9 DRIVE9 W9 wordline
XW10 DRIVE10 W10 wordline
XW11 DRIVE11 W11 wordline
XW12 DRIVE12 W12 wordline
XW13 DRIVE13 W13 wordline
XW14 DRIVE14 W14 wordline
XW15 DRIVE15 W15 wordline
XW16 DRIVE16 W16 wordline
XR1 W1 XC 0 rppd w=1u l=120u m=1 b=0
XR2 W2 XC 0 rppd w=1u l=120u m=1 b=0
XR3 W3 XC 0 rppd w=1u l=120u m=1 b=0
XR4 W4 XC 0 rppd w=1u l=120u m=1 b=0
XR5 W5 XC 0 rppd w=1u l=120u m=1 b=0
XR6 W6 XC 0 rppd w=1u l=120u m=1 b=0
XR7 W7 XC 0 rppd w=1u l=120u m=1 b=0
XR8 W8 XC 0 rppd w=1u l=120u m=1 b=0
XR9 W9 XC 0 rppd w=1u l=120u m=1 b=0
XR10 W10 XC 0 rppd w=1u l=120u m=1 b=0
XR11 W11 XC 0 rppd w=1u l=120u m=1 b=0
XR12 W12 XC 0 rppd w=1u l=120u m=1 b=0
XR13 W13 XC 0 rppd w=1u l=120u m=1 b=0
XR14 W14 XC 0 rppd w=1u l=120u m=1 b=0
XR15 W15 XC 0 rppd w=1u l=120u m=1 b=0
XR16 W16 XC 0 rppd w=1u l=120u m=1 b=0
Vxm XC X 0

* IDEAL COLUMN, X HELD AT VY
XWI1 DRIVEI1 WI1 wordline
XWI2 DRIVEI2 WI2 wordline
XWI3 DRIVEI3 WI3 wordline
XWI4 DRIVEI4 WI4 wordline
XWI5 DRIVEI5 WI5 wordline
XWI6 DRIVEI6 WI6 wordline
XWI7 DRIVEI7 WI7 wordline
XWI8 DRIVEI8 WI8 wordline
XWI9 DRIVEI9 WI9 wordline
XWI10 DRIVEI10 WI10 wordline
XWI11 DRIVEI11 WI11 wordline
XWI12 DRIVEI12 WI12 wordline
XWI13 DRIVEI13 WI13 wordline
XWI14 DRIVEI14 WI14 wordline
XWI15 DRIVEI15 WI15 wordline
XWI16 DRIVEI16 WI16 wordline
XRI1 WI1 XI 0 rppd w=1u l=120u m=1 b=0
XRI2 WI2 XI 0 rppd w=1u l=120u m=1 b=0
XRI3 WI3 XI 0 rppd w=1u l=120u m=1 b=0
XRI4 WI4 XI 0 rppd w=1u l=120u m=1 b=0
XRI5 WI5 XI 0 rppd w=1u l=120u m=1 b=0
XRI6 WI6 XI 0 rppd w=1u l=120u m=1 b=0
XRI7 WI7 XI 0 rppd w=1u l=120u m=1 b=0
XRI8 WI8 XI 0 rppd w=1u l=120u m=1 b=0
XRI9 WI9 XI 0 rppd w=1u l=120u m=1 b=0
XRI10 WI10 XI 0 rppd w=1u l=120u m=1 b=0
XRI11 WI11 XI 0 rppd w=1u l=120u m=1 b=0
XRI12 WI12 XI 0 rppd w=1u l=120u m=1 b=0
XRI13 WI13 XI 0 rppd w=1u l=120u m=1 b=0
XRI14 WI14 XI 0 rppd w=1u l=120u m=1 b=0
XRI15 WI15 XI 0 rppd w=1u l=120u m=1 b=0
XRI16 WI16 XI 0 rppd w=1u l=120u m=1 b=0
Vxid XI YI 0
Vyi YI 0 {vy}

* AC CURRENT INTO X
Iac 0 X dc 0 ac 1

.control
save v(x) v(y) v(drive1) i(vzm) i(vxm) i(vxid)
op
let op_vxy_mv = abs(v(x) - v(y)) * 1e3
echo "op_vxy_mv = $&op_vxy_mv"
ac dec 20 100k 10meg
tran 1n 13u 0 1n
write column.raw tran1.all ac1.all
.endc
.end
