Convey post step: Iz = -0.99 Ix + 0.5 uA, r_x = 2 Ohm, IB = 65 uA + 1.2 |Ix|
Iix 0 xi dc 0
Vxm xi x 0
Rx x y 2
Vy y 0 1.6
Vzm zz 0 0
* The sweeps' points at Ix = 0 read 5 uA off, as a fresh operating point can;
* the post step must take that point from the op plot instead.
.param bad=0
Bz 0 zz i = -0.99*i(Vxm) + 0.5u + bad*5u*(abs(i(Vxm)) < 1n)
Vdd vdd 0 3.3
Rdd vdd 0 33k
.options reltol=1e-12 abstol=1e-20

.control
set num_threads=1
save i(vxm) i(vzm) v(x) v(y) i(vdd)
op
let ib = 65u + 1.2 * abs(i(vxm))
alterparam bad=1
reset
dc Iix 0 200u 2u
let ib = 65u + 1.2 * abs(i(vxm))
dc Iix 0 -200u -2u
let ib = 65u + 1.2 * abs(i(vxm))
write convey.raw dc1.all dc2.all op1.all
.endc
.end
