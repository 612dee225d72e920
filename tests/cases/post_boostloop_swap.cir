Boostloop post step: the two-stage loop of the Tian test, 120 pF at the break for the positive current and 30 pF for the negative
.param tv_x=0 ti_x=0 load=120p

.subckt stages a b cl=30p
G1 n1 0 b 0 100u
R1 n1 0 1meg
C1 n1 0 100n
G2 0 a n1 0 5u
R2 a 0 2meg
C2 a 0 2p
Cload b 0 {cl}
.ends

x1 x xb stages cl={load}
Vtx x xb dc 0 ac {tv_x}
Itx 0 x dc 0 ac {ti_x}

.control
set num_threads=1
save v(x) i(vtx)
alterparam tv_x=1
reset
ac dec 40 10m 1meg
write boostloop.raw v(x) i(vtx)
set appendwrite
alterparam tv_x=0
alterparam ti_x=1
reset
ac dec 40 10m 1meg
write boostloop.raw v(x) i(vtx)
alterparam load=30p
alterparam ti_x=0
alterparam tv_x=1
reset
ac dec 40 10m 1meg
write boostloop.raw v(x) i(vtx)
alterparam tv_x=0
alterparam ti_x=1
reset
ac dec 40 10m 1meg
write boostloop.raw v(x) i(vtx)
.endc
.end
