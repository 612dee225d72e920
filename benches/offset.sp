Coltrac offset: Iz and Vx - Vy at zero column current
.param vy=1.6 code=1 ix_ua=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X Z IREF CTL1 CTL0 coltrac

* COLUMN CURRENT INTO X
Ix 0 XI dc {ix_ua*1u}
Rcol XI YS 100meg
Vxm XI X 0

.control
* Iz is a small difference of large tail currents, and a fresh operating point read
* up to 1.2 uA of solver error. The point at Ix = 0 is the second of a short sweep,
* which starts from its neighbour's solution.
option reltol=1e-6
dc Ix -2u 0 2u
let iz_ua = i(vzm)[1] * 1e6
let vxy_mv = (v(x)[1] - v(y)[1]) * 1e3
echo "iz_ua = $&iz_ua"
echo "vxy_mv = $&vxy_mv"
.endc
.end
