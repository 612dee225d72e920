Loop post step: four copies of the two-stage loop of the Tian test, one per probe, each with its own load
.param tv_x=0 ti_x=0 tv_s=0 ti_s=0 tv_l=0 ti_l=0 tv_u=0 ti_u=0

.subckt stages a b cl=30p
G1 n1 0 b 0 100u
R1 n1 0 1meg
C1 n1 0 100n
G2 0 a n1 0 5u
R2 a 0 2meg
C2 a 0 2p
Cload b 0 {cl}
.ends

x1 x xb stages cl=30p
Vtx x xb dc 0 ac {tv_x}
Itx 0 x dc 0 ac {ti_x}
x4 xl xs stages cl=60p
Vts xl xs dc 0 ac {tv_s}
Its 0 xl dc 0 ac {ti_s}
x2 nga ng stages cl=120p
Vtl nga ng dc 0 ac {tv_l}
Itl 0 nga dc 0 ac {ti_l}
x3 pga pg stages cl=15p
Vtu pga pg dc 0 ac {tv_u}
Itu 0 pga dc 0 ac {ti_u}

.control
set num_threads=1
save v(x) v(xl) v(nga) v(pga) i(vtx) i(vts) i(vtl) i(vtu)
alterparam tv_x=1
reset
ac dec 40 10m 1meg
alterparam tv_x=0
alterparam ti_x=1
reset
ac dec 40 10m 1meg
alterparam ti_x=0
alterparam tv_s=1
reset
ac dec 40 10m 1meg
alterparam tv_s=0
alterparam ti_s=1
reset
ac dec 40 10m 1meg
alterparam ti_s=0
alterparam tv_l=1
reset
ac dec 40 10m 1meg
alterparam tv_l=0
alterparam ti_l=1
reset
ac dec 40 10m 1meg
alterparam ti_l=0
alterparam tv_u=1
reset
ac dec 40 10m 1meg
alterparam tv_u=0
alterparam ti_u=1
reset
ac dec 40 10m 1meg
write loop.raw ac1.all ac2.all ac3.all ac4.all ac5.all ac6.all ac7.all ac8.all
.endc
.end
