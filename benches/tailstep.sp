Coltrac tailstep: small current steps into D16 and D18, tail loops closed
.param vy=1.6 code=1 ix_ua=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDDT VSST VDD 0 coltrac_core

* TAIL STRAPS: each carries its three tail units and the mirror input
Vtail17 VDD VDDT 0
Vtail15 VSST 0 0

* COLUMN CURRENT INTO X
Ix 0 XI dc {ix_ua*1u}
Rcol XI YS 100meg
Vxm XI X 0

* 0.2 UA STEPS: INTO D16 AT 5 US, OUT OF D18 AT 15 US
Id16 0 D16 pwl(0 0 5u 0 5.01u 0.2u)
Id18 D18 0 pwl(0 0 15u 0 15.01u 0.2u)

.control
save i(vtail15) i(vtail17)
tran 2n 25u 0 2n
let i15 = i(vtail15)
let i17 = i(vtail17)
settype notype i15 i17
write tailstep.raw i15 i17
.endc
.end
