Coltrac array: rail current at zero and rail drop with every column at +FS and at -FS
.param vy=1.6 code=1
.include $ROOT/spice/coltrac.spice
.include $ROOT/spice/coltrac_array.spice

xdut VDD 0 Y IREF CTL1 CTL0 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7 Z8 Z9 Z10 Z11 Z12 Z13 Z14 Z15 coltrac_array

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vrefm VDD VREFM 0
Iref VREFM IREFS dc 10u
Rref VREFM IREFS 20meg
Rirefs IREFS IREF 1k

* Y AND CODE PINS
Vy YS 0 {vy}
Ry YS Y 1k
Cy Y 0 0.2p
Vctl1 CTL1 0 {vdd*floor(code/2)}
Vctl0 CTL0 0 {vdd*(code-2*floor(code/2))}

* COLUMN CURRENTS
* zero until 3 us, every column at +FS from 3 us and at -FS from 7 us
Vstate STATE 0 pwl(0 0 3u 0 3.005u 1 7u 1 7.005u -1)
Gix0 0 XI0 STATE 0 200u
Gix1 0 XI1 STATE 0 200u
Gix2 0 XI2 STATE 0 200u
Gix3 0 XI3 STATE 0 200u
Gix4 0 XI4 STATE 0 200u
Gix5 0 XI5 STATE 0 200u
Gix6 0 XI6 STATE 0 200u
Gix7 0 XI7 STATE 0 200u
Gix8 0 XI8 STATE 0 200u
Gix9 0 XI9 STATE 0 200u
Gix10 0 XI10 STATE 0 200u
Gix11 0 XI11 STATE 0 200u
Gix12 0 XI12 STATE 0 200u
Gix13 0 XI13 STATE 0 200u
Gix14 0 XI14 STATE 0 200u
Gix15 0 XI15 STATE 0 200u

* BIT-LINES AND LOADS
Vmid VMID 0 1.65
Vxm0 XI0 X0 0
Cx0 X0 0 5p
Vzm0 ZL0 Z0 0
Rz0 ZL0 VMID 2k
Cz0 ZL0 VMID 1p
Vxm1 XI1 X1 0
Cx1 X1 0 5p
Vzm1 ZL1 Z1 0
Rz1 ZL1 VMID 2k
Cz1 ZL1 VMID 1p
Vxm2 XI2 X2 0
Cx2 X2 0 5p
Vzm2 ZL2 Z2 0
Rz2 ZL2 VMID 2k
Cz2 ZL2 VMID 1p
Vxm3 XI3 X3 0
Cx3 X3 0 5p
Vzm3 ZL3 Z3 0
Rz3 ZL3 VMID 2k
Cz3 ZL3 VMID 1p
Vxm4 XI4 X4 0
Cx4 X4 0 5p
Vzm4 ZL4 Z4 0
Rz4 ZL4 VMID 2k
Cz4 ZL4 VMID 1p
Vxm5 XI5 X5 0
Cx5 X5 0 5p
Vzm5 ZL5 Z5 0
Rz5 ZL5 VMID 2k
Cz5 ZL5 VMID 1p
Vxm6 XI6 X6 0
Cx6 X6 0 5p
Vzm6 ZL6 Z6 0
Rz6 ZL6 VMID 2k
Cz6 ZL6 VMID 1p
Vxm7 XI7 X7 0
Cx7 X7 0 5p
Vzm7 ZL7 Z7 0
Rz7 ZL7 VMID 2k
Cz7 ZL7 VMID 1p
Vxm8 XI8 X8 0
Cx8 X8 0 5p
Vzm8 ZL8 Z8 0
Rz8 ZL8 VMID 2k
Cz8 ZL8 VMID 1p
Vxm9 XI9 X9 0
Cx9 X9 0 5p
Vzm9 ZL9 Z9 0
Rz9 ZL9 VMID 2k
Cz9 ZL9 VMID 1p
Vxm10 XI10 X10 0
Cx10 X10 0 5p
Vzm10 ZL10 Z10 0
Rz10 ZL10 VMID 2k
Cz10 ZL10 VMID 1p
Vxm11 XI11 X11 0
Cx11 X11 0 5p
Vzm11 ZL11 Z11 0
Rz11 ZL11 VMID 2k
Cz11 ZL11 VMID 1p
Vxm12 XI12 X12 0
Cx12 X12 0 5p
Vzm12 ZL12 Z12 0
Rz12 ZL12 VMID 2k
Cz12 ZL12 VMID 1p
Vxm13 XI13 X13 0
Cx13 X13 0 5p
Vzm13 ZL13 Z13 0
Rz13 ZL13 VMID 2k
Cz13 ZL13 VMID 1p
Vxm14 XI14 X14 0
Cx14 X14 0 5p
Vzm14 ZL14 Z14 0
Rz14 ZL14 VMID 2k
Cz14 ZL14 VMID 1p
Vxm15 XI15 X15 0
Cx15 X15 0 5p
Vzm15 ZL15 Z15 0
Rz15 ZL15 VMID 2k
Cz15 ZL15 VMID 1p

.control
* The sixteen columns find no operating point by Newton, gmin or source
* stepping, so the run goes straight to ngspice's transient one. The dc sweep's
* fresh first point stalled there, so every state is a stretch of one transient.
optran 0 0 0 100n 10u 0
save i(vdd) i(vrefm) v(vdd) i(vxm0) i(vzm0) i(vxm1) i(vzm1) i(vxm2) i(vzm2) i(vxm3) i(vzm3) i(vxm4) i(vzm4) i(vxm5) i(vzm5) i(vxm6) i(vzm6) i(vxm7) i(vzm7) i(vxm8) i(vzm8) i(vxm9) i(vzm9) i(vxm10) i(vzm10) i(vxm11) i(vzm11) i(vxm12) i(vzm12) i(vxm13) i(vzm13) i(vxm14) i(vzm14) i(vxm15) i(vzm15)
+ v(xdut.vdd0) v(xdut.vss0) v(xdut.vdd1) v(xdut.vss1) v(xdut.vdd2) v(xdut.vss2) v(xdut.vdd3) v(xdut.vss3) v(xdut.vdd4) v(xdut.vss4) v(xdut.vdd5) v(xdut.vss5) v(xdut.vdd6) v(xdut.vss6) v(xdut.vdd7) v(xdut.vss7) v(xdut.vdd8) v(xdut.vss8) v(xdut.vdd9) v(xdut.vss9) v(xdut.vdd10) v(xdut.vss10) v(xdut.vdd11) v(xdut.vss11) v(xdut.vdd12) v(xdut.vss12) v(xdut.vdd13) v(xdut.vss13) v(xdut.vdd14) v(xdut.vss14) v(xdut.vdd15) v(xdut.vss15)
tran 50n 11u 0 50n

* RAIL CURRENT AT ZERO
* The transient operating point stops at 10 us, before the slowest loops have
* settled, so the current is read over the third microsecond after it.
meas tran idd_avg avg i(vdd) from=2u to=3u
meas tran iref_avg avg i(vrefm) from=2u to=3u
let iz_sum = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran iz_avg avg i(vzm$k) from=2u to=3u
  let iz_sum = iz_sum + abs(iz_avg)
end
let idd_ua = (-idd_avg - iref_avg - iz_sum) * 1e6
let column_share_ua = idd_ua / 16
echo "idd_ua = $&idd_ua"
echo "column_share_ua = $&column_share_ua"

* RAIL DROP AND |IZ + IX| AT THE END OF EACH STATE
meas tran supply find v(vdd) at=6.9u
let drop_pos = 0
let drop_neg = 0
let error_fs = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vdd_pos find v(xdut.vdd$k) at=6.9u
  meas tran vss_pos find v(xdut.vss$k) at=6.9u
  meas tran vdd_neg find v(xdut.vdd$k) at=10.9u
  meas tran vss_neg find v(xdut.vss$k) at=10.9u
  let error_now = i(vzm$k) + i(vxm$k)
  meas tran error_pos find error_now at=6.9u
  meas tran error_neg find error_now at=10.9u
  let drop_pos = max(drop_pos, max(supply - vdd_pos, vss_pos))
  let drop_neg = max(drop_neg, max(supply - vdd_neg, vss_neg))
  let error_fs = max(error_fs, max(abs(error_pos), abs(error_neg)))
end
let rail_drop_pos_mv = drop_pos * 1e3
let rail_drop_neg_mv = drop_neg * 1e3
let rail_drop_mv = max(rail_drop_pos_mv, rail_drop_neg_mv)
let function_fs_ua = error_fs * 1e6
echo "rail_drop_pos_mv = $&rail_drop_pos_mv"
echo "rail_drop_neg_mv = $&rail_drop_neg_mv"
echo "rail_drop_mv = $&rail_drop_mv"
echo "function_fs_ua = $&function_fs_ua"
.endc
.end
