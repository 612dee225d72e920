Array start-up post step: column 1 still moves at the end of the run
B0 n0 0 v = -200u * (1 - exp(-max(time - 10u, 0) / 0.3u))
B1 n1 0 v = 400u * (1 - exp(-max(time - 10u, 0) / 5u))
B2 n2 0 v = 60u * (1 - exp(-max(time - 10u, 0) / 0.5u))
R0 n0 0 1
R1 n1 0 1
R2 n2 0 1
Ix0 0 m0 dc 200u
Ix1 0 m1 dc -400u
Ix2 0 m2 dc -60u
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Bxy nxy 0 v = 3m * min(time / 10u, 1)
Rxy nxy 0 1

.control
set num_threads=1
tran 5n 20u 0 5n
let iz0 = v(n0)
let iz1 = v(n1)
let iz2 = v(n2)
let ix0 = i(vm0)
let ix1 = i(vm1)
let ix2 = i(vm2)
let vxy0 = v(nxy)
let vxy1 = v(nxy)
let vxy2 = v(nxy)
settype notype iz0 iz1 iz2 ix0 ix1 ix2 vxy0 vxy1 vxy2
write array_start.raw iz0 ix0 vxy0 iz1 ix1 vxy1 iz2 ix2 vxy2
.endc
.end
