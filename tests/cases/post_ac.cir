Ac post step: Iz/Ix = -1/(1 + jf/10MHz), Zx = 30 Ohm + 40 uH
Iix 0 xi dc 0 ac 1
Vxm xi x 0
Rx x xl 30
Lx xl 0 40u
Ff 0 n1 vxm 1
R1 n1 0 1
C1 n1 0 15.9154943n
Vzm zz 0 0
Gz zz 0 n1 0 1

.control
set num_threads=1
save i(vxm) i(vzm) v(x)
ac dec 40 1k 1g
write ac.raw ac1.all
.endc
.end
