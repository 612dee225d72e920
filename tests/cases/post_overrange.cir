Overrange post step: Iz + Ix recovers from 20 uA with 0.3 us, then from -10 uA with 0.2 us
Ix 0 xi pwl(0 0 1u 0 1.01u 300u 4u 300u 4.01u 100u 7u 100u 7.02u -300u 10u -300u 10.01u -100u)
Vxm xi 0 0
Vy y 0 1.6
Bx x 0 v = 1.6 + (time > 1u && time < 4u ? 0.3 : 0) + (time > 7u && time < 10u ? -0.2 : 0)
Rx x 0 1k

* IZ + IX IS OFF BY 100 UA WHILE OVER RANGE
Vzm zz 0 0
Bz 0 zz i = -i(vxm) + (time > 1u && time < 4u ? -100u : 0) + (time > 7u && time < 10u ? 100u : 0)
+ + (time >= 4u ? 20u * exp(-(time - 4u) / 0.3u) : 0) + (time >= 10u ? -10u * exp(-(time - 10u) / 0.2u) : 0)

.control
set num_threads=1
tran 2n 13u 0 2n
write overrange.raw v(x) v(y) i(vzm) i(vxm)
.endc
.end
