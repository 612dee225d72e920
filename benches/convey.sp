Coltrac convey: Iz against Ix over the full column current
.param vy=1.6 code=1 ix_ua=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDDT VSST VDDB VSSB coltrac_core

* TAIL STRAP: three tail units and the mirror input, so IB is three quarters
Vtail15 VSST 0 0
Vtail17 VDD VDDT 0

* BOOST STRAPS
Vboostn VSSB 0 0
Vboostp VDD VDDB 0

* COLUMN CURRENT INTO X
Ix 0 XI dc 0
Rcol XI YS 100meg
Vxm XI X 0

* Under KLU the direct solve of the first point fails at typical and fast
* transistors and ends in ngspice's transient start, twice a run. Under Sparse,
* with a 1 TOhm shunt from every node to ground (at most 3.6 pA a node), it
* converges directly, in a fifth of the time, and the figures agree with KLU's to
* the last digit printed but one.
.options sparse rshunt=1e12

.control
* Iz is a small difference of large tail currents, and the first point of a sweep
* is a fresh operating point, which read up to 1.3 uA of solver error. Both half
* sweeps start at -2 uA, so the negative one repeats an operating point that the
* positive one has already solved (a fresh one at zero failed to converge in one
* of 200 mismatch samples), and the post step drops the first point of each.
* Ix = -2 uA itself is not read.
option reltol=1e-6
save i(vxm) i(vzm) v(x) v(y) i(vdd) i(vtail15) i(vtail17) i(vboostn) i(vboostp)
dc Ix -2u 200u 2u
let ib = 0.75 * i(vtail15)
settype notype ib
dc Ix -2u -200u -2u
let ib = 0.75 * i(vtail15)
settype notype ib

write convey.raw dc1.all dc2.all
.endc
.end
