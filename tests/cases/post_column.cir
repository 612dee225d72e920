Column post step: the rise loses the most charge, X moves most on the rise, Zx = 10 Ohm + 50 uH
.func tail(t, t0, di, tau) {t > t0 ? di * (exp(-(t - t0) / tau) - exp(-(t - t0) / 2n)) : 0}
.func bump(t, t0, dv) {t > t0 ? dv * min(1, exp(-(t - t0 - 10n) / 0.2u)) : 0}

* IDEAL COLUMN
Iid 0 ni pwl(0 0 1u 0 1.005u 200u 4u 200u 4.005u -200u 7u -200u 7.005u 0 10u 0 10.005u 20u)
Vxid ni 0 0
Vdrive drive1 0 pwl(0 1.6 10u 1.6 10.005u 1.64)

* Z CURRENT SHORT OF THE IDEAL ONE
Vzm zz 0 0
Bz 0 zz i = -i(vxid) + tail(time, 1u, 200u, 0.3u) + tail(time, 4u, -400u, 0.05u)
+ + tail(time, 7u, 200u, 0.05u) + tail(time, 10u, 20u, 0.04u)

* X, CUT OFF FOR THE AC RUN
Vy y 0 1.6
Bx bx 0 v = 1.6 + bump(time, 1u, 0.15) + bump(time, 4u, -0.08) + bump(time, 7u, 0.03) + bump(time, 10u, 0.2)
Rbx bx x 1m
Iac 0 x dc 0 ac 1
Rx x xl 10
Lx xl rest 50u
Vrest rest 0 1.6
Vxm xc x 0
Rcol xc rest 2k

.control
set num_threads=1
save v(x) v(y) v(drive1) i(vzm) i(vxm) i(vxid)
tran 0.5n 13u 0 0.5n
alter rbx 1e12
ac dec 20 100k 10meg
write column.raw tran1.all ac1.all
.endc
.end
