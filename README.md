# Coltrac

Coltrac is a class-AB negative second-generation current conveyor (CCII-) for the column read-out of an analog in-memory matrix-vector accelerator. X holds a bit-line at the voltage on Y while a column current of up to ±200 uA flows in, and Z returns Iz = -Ix to the integrator. It is built from sg13_hv MOS of IHP SG13G2 on one 3.0 to 3.6 V rail, for -40 to 125 C. The topology follows "High Accuracy Class AB CCII-" (Awad and Soliman), sections 2 and 3.2.

```
          Y ──► coltrac_input ──G──► coltrac_output ──────────► Z  (2 kOhm || 1 pF to 1.65 V)
    X ──┬───► (XS)    ▲              │ FCS pairs M11 to M14, tails M15/M17
  5 pF ═╧══ X ════════╧══════════════┘ series path M18, M19 to M22, M16
                 Miller from X           M15/M16 gates ◄── coltrac_comp_lower ◄── D16, L
                                         M17/M18 gates ◄── coltrac_comp_upper ◄── D18, U
  IREF ──► coltrac_bias ──► VBN, VBP, VBPC, cascode gate at IREF, VR = VDD/2
```

The accuracy rests on Kirchhoff's law at the two tail nodes, Iz + Ix = I15 - I17. Both tails mirror one series current, and the two compensation amplifiers hold each mirror input's drain at its tail's drain, so channel-length modulation cancels. The dynamic bias (CMOS pairs in the series path, driven from G through level shifters and an RC filter) keeps the quiescent current low and lets the tails grow with |Ix|. There is no synthesised logic. The two code pins CTL1 and CTL0 drive thick-oxide switches directly, because the kit's standard cells are 1.2 V devices and the IP has only the 3.3 V rail. The logic items of the check (bench around the model, reset test, OpenROAD flow and slack, logic fault) therefore do not apply.

## Results

All figures below come from one whole run, `make check`, on the schematic netlists (xschem leaf cells with estimated wire loads, SPICE top), over the four locked corners, Vy and Ix as the rows ask. No layout exists yet, so no figure is extracted, and no model exists yet.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| largest \|Iz + Ix\|, typical | ≤ 3 uA | 0.011 uA | tt_3v3_27c | schematic |
| largest \|Iz + Ix\|, all corners | ≤ 3 uA | 0.070 uA | ss_3v0_m40c, Vy = 1.2 V | schematic |
| gain error | ≤ 1 % | 0.0086 % | ss_3v0_m40c, Vy = 1.2 V | schematic |
| residual | ≤ 1 uA | 0.055 uA | ss_3v0_m40c, Vy = 1.2 V | schematic |
| Iz offset sigma, 30 samples | ≤ 0.6 uA | 0.33 uA | tt_3v3_27c | schematic |
| Vx - Vy sigma, 30 samples | ≤ 3 mV | 2.16 mV | tt_3v3_27c | schematic |
| Iz -3 dB bandwidth | ≥ 10 MHz | 21.7 MHz | ss_3v0_125c, +200 uA, Vy = 2.0 V | schematic |
| Y-to-X phase margin | ≥ 55 deg | 62.9 deg | ff_3v6_m40c, +200 uA, Vy = 2.0 V | schematic |
| lower tail loop phase margin | ≥ 45 deg | 68.6 deg | ff_3v6_m40c, 0 uA | schematic |
| upper tail loop phase margin | ≥ 45 deg | 51.5 deg | ff_3v6_m40c, 0 uA, Vy = 2.0 V | schematic |
| start-up after a 10 us ramp | ≤ 5 us | 2.56 us | ss_3v0_m40c | schematic |
| rail current at Ix = 0 | ≤ 200 uA | 172 uA | tt_3v3_27c | schematic |
| r_x (stretch) | ≤ 5 Ohm | 1.38 Ohm | ss_3v0_125c | schematic |
| THD at 100 uA, 100 kHz (stretch) | ≤ 0.1 % | 0.187 % (missed) | tt_3v3_27c | schematic |
| model against extracted sweep | ≤ 1 uA | not built | | |

The project adds rows of its own from the design reviews and from the first runs. The ac and loop benches take their operating point from a transient start, and two rows hold |Vx - Vy| there at 10 mV, because a second DC solution with every tail off exists at ±200 uA (1.24 mV at worst). The band from 10 kHz to 1 MHz, where the tail loops and the drive filter act, holds |Iz/Ix + 1| at 0.063 at worst (limit 0.1). A full-scale column step still drives X to the rail (2.5 V excursion against 50 mV) and Iz settles in 1.7 us against 1 us; both rows are open. The stretch figures miss in three places: IB at ±200 uA lies between 207 and 320 uA against a window of 260 to 320 uA, |Iz/Ix + 1| up to 10 MHz reaches 0.80 at ss_3v0_125c, and THD is 0.187 %. Its harmonics are mostly even (0.17 uA of second against 0.03 uA of third), which points at the tails' unequal response to the 200 kHz swing of IB. The tail loops' step response (tailstep bench) undershoots by at most 3.6 % after the spike that the Miller capacitors pass. The open items are listed in `signoff/pending`. doc/design.rst gives the operating point, the loop tables and the plots, doc/error_budget.rst the budget against these runs, doc/design_review.rst the review findings with their tests, and doc/failures.rst what went wrong on the way.

## Use

The main job, the whole circuit at typical (the convey sweep at tt_3v3_27c):

    make typical

The tests of the measurement scripts and of the rule check:

    make tests

`make sim BENCH=loop CORNER=ss_3v0_125c` runs one bench at one corner, and `make check` runs signoff on every configuration in `signoff/`. `make layout` draws the three drawn cells from their Magic scripts, `make rules` measures LU.b and the wide-line spacing on them with the project's own runset, and `make layout-plots` redraws their pictures (it needs ImageMagick). `make crossings` and `make mismatch200` are the runs outside CI that doc/corners.rst records. `make devices` rewrites the device table in doc/devices.rst, and `make plots` redraws the curves in doc/plots from the last `make check` (it needs gnuplot). CI runs `bash .ci/run`.

The project needs `signoff`, the sign-off command installed on the machine, besides xschem, ngspice, Magic, netgen, KLayout, Tcl with tcllib and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending` the verdict is SIGNOFF OPEN, and Coltrac is not signed off.

## Layout of the tree

| Path | Content |
|---|---|
| xschem/ | the five leaf cells |
| layout/ | one Magic Tcl script for each drawn cell |
| rules/ | the project's own runset for LU.b and the wide-line spacing |
| spice/coltrac.spice | the top, with the loop breaks one level above the leaves |
| benches/ | ngspice decks of the signoff benches, and the device sweeps |
| scripts/ | raw-file reader, measurements and post steps in Tcl |
| tests/ | tests of the measurement scripts and the rule check, with their inputs in tests/cases and the planted layout fault in tests/faults |
| crossings/ | the configuration of the crossing run outside CI |
| signoff/ | configurations (the whole circuit, kind models; the drawn output stage, kind analog), the locked limits and the pending list |
| doc/ | design notes, error budget, design review, failures, device table, measurements, crossings and long mismatch runs |
