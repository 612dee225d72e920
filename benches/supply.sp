Coltrac supply: idle tail current at both ends of the supply range
.param vy=1.6 code=1 ix_ua=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDD VSST VDD 0 coltrac_core

* TAIL STRAP: three tail units and the mirror input, so IB is three quarters
Vtail15 VSST 0 0

* COLUMN CURRENT INTO X
Ix 0 XI dc {ix_ua*1u}
Rcol XI YS 100meg
Vxm XI X 0

.control
* The corner's own supply is set aside: both ends of the range are run here.
alterparam vdd=3.0
reset
optran 0 0 0 100n 10u 0
op
let ib = 0.75 * i(vtail15)
set ib_low = "$&ib"
alterparam vdd=3.6
reset
optran 0 0 0 100n 10u 0
op
let ib = 0.75 * i(vtail15)
set ib_high = "$&ib"
let ib_3v0_ua = $ib_low * 1e6
let ib_3v6_ua = $ib_high * 1e6
let ib_change_pct = 100 * abs(ib_3v6_ua - ib_3v0_ua) / ib_3v0_ua
echo "ib_3v0_ua = $&ib_3v0_ua"
echo "ib_3v6_ua = $&ib_3v6_ua"
echo "ib_change_pct = $&ib_change_pct"
.endc
.end
