Startup post step: tails settle with 0.3 us and 0.5 us time constants after 10 us
B15 n15 0 v = 60u * (1 - exp(-max(time - 10u, 0) / 0.3u))
B17 n17 0 v = -62u * (1 - exp(-max(time - 10u, 0) / 0.5u))
R15 n15 0 1
R17 n17 0 1
* X ends 4 mV below Y
Bxy nxy 0 v = -4m * min(time / 10u, 1)
Rxy nxy 0 1

.control
set num_threads=1
tran 5n 40u 0 5n
let i15 = v(n15)
let i17 = v(n17)
let vxy = v(nxy)
* the bench computes these from device currents, which ngspice writes without a type
settype notype i15 i17 vxy
write startup.raw i15 i17 vxy
.endc
.end
