Coltrac array crosstalk: fifteen columns change by full scale beside a resistive column
.param vy=1.6 code=1
.param swing=0.4 rdrive=1k
.include $ROOT/spice/coltrac.spice
.include $ROOT/spice/coltrac_array.spice

xdut VDD 0 Y IREF CTL1 CTL0 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7 Z8 Z9 Z10 Z11 Z12 Z13 Z14 Z15 coltrac_array

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vrefm VDD VREFM 0
Iref VREFM IREFS dc 10u
Rref VREFM IREFS 20meg
Rirefs IREFS IREF 1k
Vy YS 0 {vy}
Ry YS Y 1k
Cy Y 0 0.2p
Vctl1 CTL1 0 {vdd*floor(code/2)}
Vctl0 CTL0 0 {vdd*(code-2*floor(code/2))}
Vmid VMID 0 1.65

* WORD-LINE DRIVER
.subckt wordline out volts=0
Vdrive drive 0 {volts}
Rdrive drive out {rdrive}
.ends

* VICTIM COLUMN 8
* Eight rows at Vy + 0.4 V and eight at Vy, about +100 uA into X
XW1 W1 wordline volts={vy+swing}
XW2 W2 wordline volts={vy+swing}
XW3 W3 wordline volts={vy+swing}
XW4 W4 wordline volts={vy+swing}
XW5 W5 wordline volts={vy+swing}
XW6 W6 wordline volts={vy+swing}
XW7 W7 wordline volts={vy+swing}
XW8 W8 wordline volts={vy+swing}
XW9 W9 wordline volts={vy}
XW10 W10 wordline volts={vy}
XW11 W11 wordline volts={vy}
XW12 W12 wordline volts={vy}
XW13 W13 wordline volts={vy}
XW14 W14 wordline volts={vy}
XW15 W15 wordline volts={vy}
XW16 W16 wordline volts={vy}
XR1 W1 XC8 0 rppd w=1u l=120u m=1 b=0
XR2 W2 XC8 0 rppd w=1u l=120u m=1 b=0
XR3 W3 XC8 0 rppd w=1u l=120u m=1 b=0
XR4 W4 XC8 0 rppd w=1u l=120u m=1 b=0
XR5 W5 XC8 0 rppd w=1u l=120u m=1 b=0
XR6 W6 XC8 0 rppd w=1u l=120u m=1 b=0
XR7 W7 XC8 0 rppd w=1u l=120u m=1 b=0
XR8 W8 XC8 0 rppd w=1u l=120u m=1 b=0
XR9 W9 XC8 0 rppd w=1u l=120u m=1 b=0
XR10 W10 XC8 0 rppd w=1u l=120u m=1 b=0
XR11 W11 XC8 0 rppd w=1u l=120u m=1 b=0
XR12 W12 XC8 0 rppd w=1u l=120u m=1 b=0
XR13 W13 XC8 0 rppd w=1u l=120u m=1 b=0
XR14 W14 XC8 0 rppd w=1u l=120u m=1 b=0
XR15 W15 XC8 0 rppd w=1u l=120u m=1 b=0
XR16 W16 XC8 0 rppd w=1u l=120u m=1 b=0
Vxm8 XC8 X8 0
Cx8 X8 0 5p
Vzm8 ZL8 Z8 0
Rz8 ZL8 VMID 2k
Cz8 ZL8 VMID 1p

* AGGRESSOR CONTROL
* Vagg of 1 puts +FS into each aggressor; dc sweeps it, tran steps it to +FS at
* 0.3 us and back at 1.8 us.
Vagg AGG 0 dc 0 pwl(0 0 0.3u 0 0.305u 1 1.8u 1 1.805u 0)

* OPERATING POINT AID
* An event-driven instance makes the dc sweep start at the transient operating point
* at once, since a plain Newton attempt first leaves it a singular start. Its output
* turns high after that transient, so ngspice then polishes the point by Newton: the
* transient stops at 10 us, before the slow loops settle, and alone left Iz 0.6 uA off.
Vevent EVENT 0 1
Aevent [EVENT] [EVENT_DIGITAL] event
.model event adc_bridge(in_low=0.4 in_high=0.6)

* AGGRESSOR COLUMNS
Gagg0 0 X0 AGG 0 200u
Rcol0 X0 YS 100meg
Cx0 X0 0 5p
Rz0 Z0 VMID 2k
Cz0 Z0 VMID 1p
Gagg1 0 X1 AGG 0 200u
Rcol1 X1 YS 100meg
Cx1 X1 0 5p
Rz1 Z1 VMID 2k
Cz1 Z1 VMID 1p
Gagg2 0 X2 AGG 0 200u
Rcol2 X2 YS 100meg
Cx2 X2 0 5p
Rz2 Z2 VMID 2k
Cz2 Z2 VMID 1p
Gagg3 0 X3 AGG 0 200u
Rcol3 X3 YS 100meg
Cx3 X3 0 5p
Rz3 Z3 VMID 2k
Cz3 Z3 VMID 1p
Gagg4 0 X4 AGG 0 200u
Rcol4 X4 YS 100meg
Cx4 X4 0 5p
Rz4 Z4 VMID 2k
Cz4 Z4 VMID 1p
Gagg5 0 X5 AGG 0 200u
Rcol5 X5 YS 100meg
Cx5 X5 0 5p
Rz5 Z5 VMID 2k
Cz5 Z5 VMID 1p
Gagg6 0 X6 AGG 0 200u
Rcol6 X6 YS 100meg
Cx6 X6 0 5p
Rz6 Z6 VMID 2k
Cz6 Z6 VMID 1p
Gagg7 0 X7 AGG 0 200u
Rcol7 X7 YS 100meg
Cx7 X7 0 5p
Rz7 Z7 VMID 2k
Cz7 Z7 VMID 1p
Gagg9 0 X9 AGG 0 200u
Rcol9 X9 YS 100meg
Cx9 X9 0 5p
Rz9 Z9 VMID 2k
Cz9 Z9 VMID 1p
Gagg10 0 X10 AGG 0 200u
Rcol10 X10 YS 100meg
Cx10 X10 0 5p
Rz10 Z10 VMID 2k
Cz10 Z10 VMID 1p
Gagg11 0 X11 AGG 0 200u
Rcol11 X11 YS 100meg
Cx11 X11 0 5p
Rz11 Z11 VMID 2k
Cz11 Z11 VMID 1p
Gagg12 0 X12 AGG 0 200u
Rcol12 X12 YS 100meg
Cx12 X12 0 5p
Rz12 Z12 VMID 2k
Cz12 Z12 VMID 1p
Gagg13 0 X13 AGG 0 200u
Rcol13 X13 YS 100meg
Cx13 X13 0 5p
Rz13 Z13 VMID 2k
Cz13 Z13 VMID 1p
Gagg14 0 X14 AGG 0 200u
Rcol14 X14 YS 100meg
Cx14 X14 0 5p
Rz14 Z14 VMID 2k
Cz14 Z14 VMID 1p
Gagg15 0 X15 AGG 0 200u
Rcol15 X15 YS 100meg
Cx15 X15 0 5p
Rz15 Z15 VMID 2k
Cz15 Z15 VMID 1p

.control
* Neither Newton, gmin nor source stepping finds the sixteen columns' operating
* point, so the dc sweep and the transient each start from ngspice's transient one,
* at minutes apiece; the deck holds these two and no more.
optran 0 0 0 100n 10u 0
* The event instance would lower trtol to 1; it keeps its default.
set xtrtol=7

* STATIC SHIFT AND RAIL DROP
save v(vdd) i(vzm8) i(vxm8)
+ v(xdut.vdd0) v(xdut.vdd1) v(xdut.vdd2) v(xdut.vdd3) v(xdut.vdd4) v(xdut.vdd5) v(xdut.vdd6) v(xdut.vdd7)
+ v(xdut.vdd8) v(xdut.vdd9) v(xdut.vdd10) v(xdut.vdd11) v(xdut.vdd12) v(xdut.vdd13) v(xdut.vdd14) v(xdut.vdd15)
+ v(xdut.vss0) v(xdut.vss1) v(xdut.vss2) v(xdut.vss3) v(xdut.vss4) v(xdut.vss5) v(xdut.vss6) v(xdut.vss7)
+ v(xdut.vss8) v(xdut.vss9) v(xdut.vss10) v(xdut.vss11) v(xdut.vss12) v(xdut.vss13) v(xdut.vss14) v(xdut.vss15)
dc Vagg 0 1 0.1
let full = length(i(vzm8)) - 1
let victim_ix_ua = i(vxm8)[0] * 1e6
let victim_iz_ua = i(vzm8)[0] * 1e6
let static_shift_ua = abs(i(vzm8)[full] - i(vzm8)[0]) * 1e6
let victim_ix_shift_ua = (i(vxm8)[full] - i(vxm8)[0]) * 1e6
let rail_drop = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drop = v(vdd)[full] - v(xdut.vdd$k)[full]
  if drop > rail_drop
    let rail_drop = drop
  end
  let drop = v(xdut.vss$k)[full]
  if drop > rail_drop
    let rail_drop = drop
  end
end
let rail_drop_mv = rail_drop * 1e3
echo "victim_ix_ua = $&victim_ix_ua"
echo "victim_iz_ua = $&victim_iz_ua"
echo "static_shift_ua = $&static_shift_ua"
echo "victim_ix_shift_ua = $&victim_ix_shift_ua"
echo "rail_drop_mv = $&rail_drop_mv"

* CHARGE ERROR AND X AFTER EACH CHANGE
* The shortfall against the level before the change is integrated, not Iz itself,
* since meas hands on its result with six digits only.
delete all
save v(x8) v(y) i(vzm8)
tran 1n 2.9u 0 5n
let vxy = v(x8) - v(y)
meas tran iz_before_rise find i(vzm8) at=0.3u
meas tran vxy_before_rise find vxy at=0.3u
let shortfall_rise = i(vzm8) - iz_before_rise
let x_shift_rise = abs(vxy - vxy_before_rise)
meas tran charge_rise integ shortfall_rise from=0.3u to=1.3u
meas tran x_peak_rise max x_shift_rise from=0.3u to=1.8u
meas tran iz_before_return find i(vzm8) at=1.8u
meas tran vxy_before_return find vxy at=1.8u
let shortfall_return = i(vzm8) - iz_before_return
let x_shift_return = abs(vxy - vxy_before_return)
meas tran charge_return integ shortfall_return from=1.8u to=2.8u
meas tran x_peak_return max x_shift_return from=1.8u to=2.9u
let charge_error_rise_pct = 100 * abs(charge_rise) / 2e-10
let charge_error_return_pct = 100 * abs(charge_return) / 2e-10
let charge_error_pct = charge_error_rise_pct
if charge_error_return_pct > charge_error_pct
  let charge_error_pct = charge_error_return_pct
end
let victim_x_rise_mv = x_peak_rise * 1e3
let victim_x_return_mv = x_peak_return * 1e3
let victim_x_mv = victim_x_rise_mv
if victim_x_return_mv > victim_x_mv
  let victim_x_mv = victim_x_return_mv
end
echo "charge_error_rise_pct = $&charge_error_rise_pct"
echo "charge_error_return_pct = $&charge_error_return_pct"
echo "charge_error_pct = $&charge_error_pct"
echo "victim_x_rise_mv = $&victim_x_rise_mv"
echo "victim_x_return_mv = $&victim_x_return_mv"
echo "victim_x_mv = $&victim_x_mv"
.endc
.end
