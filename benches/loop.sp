Coltrac loop: Tian double injection at the three loop breaks and the XS diagnostic
.param vy=1.6 code=1 ix_ua=0
.param tv_x=0 ti_x=0 tv_s=0 ti_s=0 tv_l=0 ti_l=0 tv_u=0 ti_u=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X XS XL Z IREF CTL1 CTL0 NGA NG PGA PG D16 D18 VDD 0 VDD 0 coltrac_core

* COLUMN CURRENT INTO X
Ix 0 XI dc {ix_ua*1u}
Rcol XI YS 100meg
Vxm XI X 0

* TIAN PROBES, DRIVER SIDE FIRST
* The Y-to-X loop is broken at X, with the sense input and the Miller capacitor
* both on the load side (XL). The break at XS alone leaves the Miller path closed
* and is printed only as a diagnostic.
Vtx X XL dc 0 ac {tv_x}
Itx 0 X dc 0 ac {ti_x}
Vts XL XS dc 0 ac {tv_s}
Its 0 XL dc 0 ac {ti_s}
Vtl NGA NG dc 0 ac {tv_l}
Itl 0 NGA dc 0 ac {ti_l}
Vtu PGA PG dc 0 ac {tv_u}
Itu 0 PGA dc 0 ac {ti_u}

.control
save v(x) v(y) i(vxm) v(xl) v(nga) v(pga) i(vtx) i(vts) i(vtl) i(vtu)

* The direct solve at full column current lands on a dead state with every
* tail off, so each operating point comes from a transient start. reset
* clears that setting, so it is given again before every run.
optran 0 0 0 100n 10u 0
op
let op_vxy_mv = abs(v(x) - v(y)) * 1e3
let op_ix_ua = i(vxm) * 1e6
echo "op_vxy_mv = $&op_vxy_mv"
echo "op_ix_ua = $&op_ix_ua"

alterparam tv_x=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam tv_x=0
alterparam ti_x=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam ti_x=0
alterparam tv_s=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam tv_s=0
alterparam ti_s=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam ti_s=0
alterparam tv_l=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam tv_l=0
alterparam ti_l=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam ti_l=0
alterparam tv_u=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

alterparam tv_u=0
alterparam ti_u=1
reset
optran 0 0 0 100n 10u 0
ac dec 20 10 1g

write loop.raw ac1.all ac2.all ac3.all ac4.all ac5.all ac6.all ac7.all ac8.all
.endc
.end
