Convey post step: Iz = -0.99 Ix + 0.5 uA, r_x = 2 Ohm, IB = 65 uA + 1.2 |Ix|, boost 0.3 uA at +200 uA and 0.8 uA at -200 uA
Iix 0 xi dc 0
Vxm xi x 0
Rx x y 2
Vy y 0 1.6
Vzm zz 0 0
* Each sweep's first point reads 5 uA off, as a fresh operating point can: both
* sweeps start at -2 uA, as the bench's do. The post step must drop it.
Bz 0 zz i = -0.99*i(Vxm) + 0.5u + 5u*(abs(i(Vxm) + 2u) < 1n)
* Boost straps: 0.3 uA through the lower strap at +200 uA, 0.8 uA through the
* upper one at -200 uA, zero near Ix = 0
Vboostn bn 0 0
Bbn bn 0 i = 0.3u * (i(Vxm) > 0 ? (i(Vxm) / 200u)^4 : 0)
Vboostp bp 0 0
Bbp 0 bp i = 0.8u * (i(Vxm) < 0 ? (i(Vxm) / 200u)^4 : 0)
Vdd vdd 0 3.3
Rdd vdd 0 33k
.options reltol=1e-12 abstol=1e-20

.control
set num_threads=1
save i(vxm) i(vzm) v(x) v(y) i(vdd) i(vboostn) i(vboostp)
dc Iix -2u 200u 2u
let ib = 65u + 1.2 * abs(i(vxm))
dc Iix -2u -200u -2u
let ib = 65u + 1.2 * abs(i(vxm))
write convey.raw dc1.all dc2.all
.endc
.end
