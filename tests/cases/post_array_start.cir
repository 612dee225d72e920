Array start-up post step: four columns settle after the 10 us ramp, column 2 last
* column 0 falls from 0 to -200 uA, column 1 rises from -180 to -100 uA
B0 n0 0 v = -200u * (1 - exp(-max(time - 10u, 0) / 0.3u))
B1 n1 0 v = -100u - 80u * exp(-max(time - 10u, 0) / 0.5u)
B2 n2 0 v = -150u * (1 - exp(-max(time - 10u, 0) / 0.8u))
B3 n3 0 v = 40u + 60u * exp(-max(time - 10u, 0) / 0.2u)
R0 n0 0 1
R1 n1 0 1
R2 n2 0 1
R3 n3 0 1
* column inputs, 1.2 uA the largest error against Iz
Ix0 0 m0 dc 200.5u
Ix1 0 m1 dc 99.6u
Ix2 0 m2 dc 151.2u
Ix3 0 m3 dc -40.3u
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
* X against Y, 6 mV the largest
Bxy0 x0 0 v = -4m * min(time / 10u, 1)
Bxy1 x1 0 v = 6m * min(time / 10u, 1)
Bxy2 x2 0 v = 1m * min(time / 10u, 1)
Bxy3 x3 0 v = -2.5m * min(time / 10u, 1)
Rx0 x0 0 1
Rx1 x1 0 1
Rx2 x2 0 1
Rx3 x3 0 1

.control
set num_threads=1
tran 5n 20u 0 5n
let iz0 = v(n0)
let iz1 = v(n1)
let iz2 = v(n2)
let iz3 = v(n3)
let ix0 = i(vm0)
let ix1 = i(vm1)
let ix2 = i(vm2)
let ix3 = i(vm3)
let vxy0 = v(x0)
let vxy1 = v(x1)
let vxy2 = v(x2)
let vxy3 = v(x3)
settype notype iz0 iz1 iz2 iz3 ix0 ix1 ix2 ix3 vxy0 vxy1 vxy2 vxy3
write array_start.raw iz0 ix0 vxy0 iz1 ix1 vxy1 iz2 ix2 vxy2 iz3 ix3 vxy3
.endc
.end
