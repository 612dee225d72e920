Coltrac boostloop: Y-to-X loop where the boost carries half its full current
.param vy=1.6 code=1 ix_ua=0
.param tv_x=0 ti_x=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X XL XL Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDD 0 VDDB VSSB coltrac_core

* BOOST STRAPS
Vboostn VSSB 0 0
Vboostp VDD VDDB 0

* COLUMN CURRENT INTO X
Ix 0 XI dc {ix_ua*1u}
Rcol XI YS 100meg
Vxm XI X 0

* TIAN PROBES AT X, DRIVER SIDE FIRST
Vtx X XL dc 0 ac {tv_x}
Itx 0 X dc 0 ac {ti_x}

* The fresh operating points at a milliampere of column current end in ngspice's
* transient start, which stops with a timestep too small under KLU and not under
* Sparse. With a 1 TOhm shunt from every node to ground (at most 3.6 pA a node) the
* run takes a fifth of the time, with the same margins to 0.01 deg at tt_3v3_27c;
* some operating points still end in the transient start.
.options sparse rshunt=1e12

.control
* The ac plots are written as they come, because reset renumbers the plots.
* The dynamic bias holds G within its static range up to far beyond full scale,
* so the boost reaches half its full current (100 uA) only at a column current
* of several times full scale. A DC sweep finds that current for each polarity,
* and the loop is read there. With the boost a tail that is off leaves G at a
* rail, where the boost conducts, so the direct solve finds the working state;
* op_pos_vxy_mv and op_neg_vxy_mv show it.
save i(vxm) i(vboostn) v(x) v(y) v(xl) i(vtx)
dc Ix 0 2m 50u
let boost = abs(i(vboostn))
meas dc ix_pos find i(vxm) when boost=100u
let ix_pos_ua = ix_pos * 1e6
set ix_pos_ua = "$&ix_pos_ua"
dc Ix 0 -2m -50u
let boost = abs(i(vboostn))
meas dc ix_neg find i(vxm) when boost=100u
let ix_neg_ua = ix_neg * 1e6
set ix_neg_ua = "$&ix_neg_ua"
echo "ix_pos_ua = $ix_pos_ua"
echo "ix_neg_ua = $ix_neg_ua"

* POSITIVE COLUMN CURRENT
alterparam ix_ua = $ix_pos_ua
reset
op
let op_pos_vxy_mv = abs(v(x) - v(y)) * 1e3
let op_pos_boost_ua = abs(i(vboostn)) * 1e6
echo "op_pos_vxy_mv = $&op_pos_vxy_mv"
echo "op_pos_boost_ua = $&op_pos_boost_ua"
alterparam tv_x=1
reset
ac dec 20 10 1g
write boostloop.raw v(x) v(xl) i(vtx)
set appendwrite
alterparam tv_x=0
alterparam ti_x=1
reset
ac dec 20 10 1g
write boostloop.raw v(x) v(xl) i(vtx)

* NEGATIVE COLUMN CURRENT
alterparam ti_x=0
alterparam ix_ua = $ix_neg_ua
reset
op
let op_neg_vxy_mv = abs(v(x) - v(y)) * 1e3
let op_neg_boost_ua = abs(i(vboostn)) * 1e6
echo "op_neg_vxy_mv = $&op_neg_vxy_mv"
echo "op_neg_boost_ua = $&op_neg_boost_ua"
alterparam tv_x=1
reset
ac dec 20 10 1g
write boostloop.raw v(x) v(xl) i(vtx)
alterparam tv_x=0
alterparam ti_x=1
reset
ac dec 20 10 1g
write boostloop.raw v(x) v(xl) i(vtx)

.endc
.end
