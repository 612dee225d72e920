# Coltrac

Coltrac is a class-AB negative second-generation current conveyor (CCII-) for the column read-out of an analog in-memory matrix-vector accelerator. X holds a bit-line at the voltage on Y while a column current of up to ±200 uA flows in, and Z returns Iz = -Ix to the integrator. It is built from sg13_hv MOS of IHP SG13G2 on one 3.0 to 3.6 V rail, for -40 to 125 C. The topology follows "High Accuracy Class AB CCII-" (Awad and Soliman), sections 2 and 3.2.

```
          Y ──► coltrac_input ──G──► coltrac_output ──────────► Z  (2 kOhm || 1 pF to 1.65 V)
    X ──┬───► (XS)    ▲              │ FCS pairs M11 to M14, tails M15/M17
  5 pF ═╧══ X ════════╧══════════════┘ series path M18, M19 to M22, M16
                 Miller from X           M15/M16 gates ◄── coltrac_comp_lower ◄── D16, L
                                         M17/M18 gates ◄── coltrac_comp_upper ◄── D18, U
                    G, VR ──► coltrac_boost ──► extra tail current onto L and U
  IREF ──► coltrac_bias ──IB, 2.5 uA──► coltrac_column_bias ──► VBN, VCN, VBP, VBPC, VR = VDD/2
```

The accuracy rests on Kirchhoff's law at the two tail nodes, Iz + Ix = I15 - I17. Both tails mirror one series current, and the two compensation amplifiers hold each mirror input's drain at its tail's drain, so channel-length modulation cancels. The dynamic bias (CMOS pairs in the series path, driven from G through level shifters and an RC filter) keeps the quiescent current low and lets the tails grow with |Ix|. Beyond the specification, a tail boost (coltrac_boost) adds equal currents to L and U once G leaves its static range by about 0.3 V, so that a full-scale column change is not held to the idle tail current while the dynamic bias catches up. It is off at every small-signal bench's operating point. There is no synthesised logic. The two code pins CTL1 and CTL0 drive thick-oxide switches directly, because the kit's standard cells are 1.2 V devices and the IP has only the 3.3 V rail. The logic items of the check (reset test, OpenROAD flow and slack, logic fault) therefore do not apply. The real-number model has its own self-checking testbench (doc/model.rst).

## Results

All figures below come from one whole run of `.ci/run` (`make check`) on a clean clone of this tree, over the four locked corners, Vy and Ix as the rows ask. The output stage and both compensation amplifiers are drawn in Magic and simulated extracted (capacitance only). The input stage, the shared bias block, the column's own bias and the boost are xschem schematics with estimated wire loads. The model rows compare the real-number SystemVerilog model, fitted at each corner to block runs of that extracted core, with the extracted sweep (doc/model.rst). doc/datasheet.rst holds every row with its worst and typical figure, the model's parameters at each corner and the main curves, all from that run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| largest \|Iz + Ix\|, typical | ≤ 3 uA | 0.069 uA | tt_3v3_27c | extracted core |
| largest \|Iz + Ix\|, all corners | ≤ 3 uA | 0.165 uA | ss_3v0_125c, Vy = 2.0 V | extracted core |
| largest \|Iz + Ix\|, other codes | ≤ 3 uA | 0.084 uA | tt_3v3_27c, code 0 | extracted core |
| gain error | ≤ 1 % | 0.033 % | ss_3v0_125c, Vy = 1.2 V | extracted core |
| residual | ≤ 1 uA | 0.096 uA | ss_3v0_125c, Vy = 1.2 V | extracted core |
| Iz offset sigma, 30 samples | ≤ 0.6 uA | 0.33 uA | tt_3v3_27c | extracted core |
| Vx - Vy sigma, 30 samples | ≤ 3 mV | 2.44 mV | tt_3v3_27c, Vy = 1.2 V | extracted core |
| Iz -3 dB bandwidth | ≥ 10 MHz | 31.7 MHz | ss_3v0_125c, 0 uA, Vy = 2.0 V | extracted core |
| Y-to-X phase margin, common break | ≥ 55 deg | 60.9 deg | ss_3v0_125c, +200 uA, Vy = 1.2 V | extracted core |
| lower tail loop phase margin | ≥ 45 deg | 69.4 deg | ff_3v6_m40c, 0 uA | extracted core |
| upper tail loop phase margin | ≥ 45 deg | 51.0 deg | ff_3v6_m40c, 0 uA, Vy = 2.0 V | extracted core |
| start-up after a 10 us ramp | ≤ 5 us | 2.67 us | tt_3v3_27c | extracted core |
| rail current at Ix = 0 | ≤ 200 uA | 198.2 uA | tt_3v3_27c | extracted core |
| r_x (stretch) | ≤ 5 Ohm | 1.62 Ohm | ss_3v0_125c, Vy = 2.0 V | extracted core |
| THD at 100 uA, 100 kHz (stretch) | ≤ 0.1 % | 0.30 % (missed) | tt_3v3_27c | extracted core |
| model against extracted sweep, Icarus Verilog | ≤ 1 uA | 0.0068 uA | ss_3v0_125c | model against extracted core |
| model against extracted sweep, Verilator | ≤ 1 uA | 0.0068 uA | ss_3v0_125c | model against extracted core |
| gain error of the model's own sweep | ≤ 1 % | 0.032 % | ss_3v0_125c | model against extracted core |
| column charge error, first 1 us (project) | ≤ 5 % | 6.18 % (open) | ss_3v0_125c, +FS to -FS | extracted core |
| column charge error, goal (project, stretch) | ≤ 1 % | 6.18 % (missed) | ss_3v0_125c | extracted core |
| X excursion on the column (project, stretch) | ≤ 50 mV | 246 mV (missed) | ff_3v6_m40c | extracted core |
| \|Zx\| at 1 MHz (project, stretch) | ≤ 100 Ohm | 220 Ohm (missed) | ss_3v0_125c, 0 uA, Vy = 1.2 V | extracted core |
| boost static current (project) | ≤ 1 uA | 0.45 uA | ss_3v0_125c, Vy = 2.0 V | extracted core |
| boost loop phase margin, boost at 100 uA (project) | ≥ 45 deg | 50.2 deg | ss_3v0_m40c, +1.04 mA | extracted core |
| overrange recovery (project) | ≤ 2 us | 0.90 us | ss_3v0_125c | extracted core |
| step settling (project) | ≤ 1 us | 1.29 us (open) | ss_3v0_125c | extracted core |
| step X excursion (project) | ≤ 50 mV | 1375 mV (out of reach) | ss_3v0_125c | extracted core |
| array: largest \|Iz + Ix\| at a pattern, any column (project) | ≤ 3 uA | 0.16 uA | ss_3v0_125c, Vy = 2.0 V | extracted array |
| array: start-up of every column after a 10 us ramp (project) | ≤ 5 us | 3.32 us | ss_3v0_m40c, Vy = 2.0 V | extracted array |
| array: \|Vx - Vy\| at the end of start-up (project) | ≤ 10 mV | 0.89 mV | ss_3v0_125c | extracted array |
| array: rail drop to any column at ±FS (project) | ≤ 15 mV | 5.37 mV | ss_3v0_m40c | extracted array |
| array: rail current at Ix = 0 (project) | ≤ 3200 uA | 3171 uA | tt_3v3_27c | extracted array |
| array: victim charge error over 1 us (project) | ≤ 0.2 % | 0.0089 % | ss_3v0_125c | extracted array |
| array: victim static shift (project) | ≤ 0.1 uA | 0.0011 uA | ss_3v0_125c | extracted array |

"Extracted core" means the three drawn cells extracted and the rest schematic, and "extracted array" the same for each of the sixteen columns, with the shared bias block as a schematic and estimated straps and lines between the columns. On a resistive column of about 2 kOhm the Iz bandwidth at Ix = 0 falls below 10 MHz, because X's inductance lets the column's resistance take the current above a few MHz. The Y-to-X loop crosses between 22.2 and 54 MHz and is read at X's driver side, with the sense input and the Miller capacitor on the load side. Read at XS alone, as a diagnostic, it gives 35.5 to 49.6 deg. The tail loops cross between 1.2 and 2.7 MHz. The drawn output stage passes DRC and LVS with both amplifiers (signoff/coltrac_output.toml, SIGNOFF PASS), its own row holds |Iz + Ix| of the extracted output stage driven at G to 0.11 uA at worst (ss_3v0_125c, limit 1 uA), and the planted layout fault (a missing via on the PMOS tail's source strap) fails LVS. The project's own check of LU.b and the wide-line spacing finds nothing in the three cells. Both planted circuit faults are caught in the same run: M22's drain tied to VSS instead of D16 (in the schematic and the layout alike) fails the fitted model's gain error (row gain_error_model), and the bias block's reference diode at half its width fails the rail current (row supply_current).

The large-signal path is the work beyond the specification (doc/design.rst, section Large-signal path). On the column bench (16 rppd rows from 1 kOhm word-line drivers, about 2 kOhm at full scale, 5 pF bit-line) a full-scale change loses 4.1 to 4.4 % of its charge in the first microsecond at three corners and 6.2 % at ss_3v0_125c, against 14 to 38 % in review runs before the boost and the lower X inductance. Over the first 200 ns the loss is 15 to 28 %. The curve below shows the reversal at tt_3v3_27c with the boost's straps open (24.5 %) and closed (4.1 %), from `make column-plot`. X's inductance at Ix = 0 is 16 to 34 uH (was 38 to 88 uH), and the 20 uA step on the same column loses 1.8 to 2.9 % of its own charge against a floor dI L / R_col of 0.8 to 1.4 %. The boost carries at most 0.45 uA over the convey sweep at the locked corners, and up to 1.7 uA at the ends of the sweep with fast transistors at 125 C (doc/corners.rst), and ±300 uA falling back to ±100 uA recovers within 1 uA in 0.90 us at worst. The ideal-source step bench still moves X by 0.73 to 1.37 V, which no loop can hold to 50 mV (the row carries three attempts as out of reach), and Iz settles within 1 us at three corners but in 1.29 us at ss_3v0_125c. column_charge_error and step_settling stay open in `signoff/pending` with their attempts in doc/failures.rst.

![Vx and Iz after a full-scale reversal on the column bench, with and without the boost](doc/plots/column_change.png)

The project adds further rows of its own from the design reviews and the runs. Power-up with ±200 uA already flowing settles within 3.73 us at every corner, with X at most 0.89 mV from Y at the end. The ac and loop benches take their operating point from a transient start and hold |Vx - Vy| there at 0.92 mV at worst. The band from 10 kHz to 1 MHz holds |Iz/Ix + 1| at 0.072 at worst (limit 0.1). Stretch figures that miss: the current gain peaks by up to 3.03 dB (limit 1 dB, 3.8 dB before the lower CG), |Iz/Ix + 1| up to 10 MHz reaches 0.67, IB at +200 uA reaches 323.1 uA at ff_3v6_m40c against a window of 260 to 320 uA, the idle IB moves by 2.4 % from 3.0 to 3.6 V (limit 1 %, 2.1 % before the column's own bias diodes), and THD is 0.30 %. The model's sweeps in Icarus Verilog and Verilator agree, and its testbench passes all 67 checks in both at every corner (project rows model_simulators_agree and model_testbench). The model carries neither X's inductance nor the boost. Met: residual and gain error over 30 mismatch samples (0.69 uA, 0.018 %) and the tail loops' step response (undershoot at most 5.2 %). The convey bench holds every row of the specification at the twelve crossings of 3.0 and 3.6 V, -40 and 125 C and typical, slow and fast transistors (`make convey-crossings`, doc/corners.rst), and the project rows function_hot_high_supply and gain_error_hot_high_supply keep the crossing of 3.6 V and 125 C in `make check`. The other crossings and the 200-sample runs in doc/corners.rst were made before the boost and the new input stage and have not been repeated. The open items are listed in `signoff/pending`. doc/design.rst gives the operating point, the loops, the large-signal path, the layout and the plots, doc/error_budget.rst the budget against the runs, doc/design_review.rst the review findings with their tests, and doc/failures.rst what went wrong on the way.

## Array of sixteen columns

The accelerator reads sixteen columns at once on one bias block (spice/coltrac_array.spice, cell `coltrac_array`). Each column is the cell `coltrac_column`, the same one that the single conveyor uses, with its own input stage, output stage, amplifiers, boost, bias diodes and VR divider on its own rails. The bias block sinks 2.5 uA, a quarter of IREF, out of each column through a cascoded copy, and the column makes every gate voltage from that current, so the rail drop along the row moves no mirror. The single conveyor `coltrac` is one column on the same bias block with one sink in use.

```
                       IREF
                         │
          ┌──────────────┴──────────────┐
          │ coltrac_bias, 16 sinks      │  2.5 uA each, cascoded
          └──┬─────┬──── ... ────┬─────┬┘
             │IB0  │IB1          │IB14 │IB15    Metal3 lines, up to 2.5 mm
          ┌──┴──┐┌─┴───┐     ┌───┴─┐┌──┴──┐
          │col 0││col 1│ ... │col14││col15│    coltrac_column, 330 um pitch
          └┬───┬┘└┬───┬┘     └┬───┬┘└┬───┬┘
           X0  Z0 X1  Z1      X14 Z14 X15 Z15
    VDD ══╪═════ TopMetal1 strap, 20 um, fed at both ends ═════╪══ VDD
    VSS ══╪════════════════════════════════════════════════════╪══ VSS
    Y ─── Metal3 line from the middle of the row to each column's Y
```

| Pin | Function |
|---|---|
| VDD, VSS | rails, each fed at both ends of the row |
| Y | bit-line voltage for every column |
| IREF | the 10 uA reference for the whole array |
| CTL1, CTL0 | code for every column |
| X0 to X15, Z0 to Z15 | bit-line and output of each column |

A column draws 198.2 uA at Ix = 0 with its sixteenth of the bias block (array bench at tt_3v3_27c, limit 200 uA), of which about 13 uA is its own bias and VR divider. The bias block itself adds nothing beyond IREF, because each sink's current is counted in its column. The rail and bias-line resistances are estimates for TopMetal1 straps (0.35 Ohm a pitch at the kit's worst sheet resistance) and Metal3 lines, with their basis in the generator spice/coltrac_array.tcl. The array's rows are in the results table above. The start-up and function rows come from the array_start bench, the crosstalk rows from the array_crosstalk bench, and the rail drop and rail current from the array bench, and each of the three saves only the currents and voltages that its figures need. The resistive victim's X moves by up to 22 mV while fifteen neighbours change by full scale, and the rail drop is the only path between the columns. doc/design.rst, section Array of sixteen columns, gives the reasoning and doc/datasheet.rst the budget of one column.

## Use

The main job, the whole circuit at typical (the convey sweep at tt_3v3_27c):

    make typical

The tests of the measurement scripts, the rule check, the model's fit and the datasheet script, with the model's testbench in Icarus Verilog and Verilator (`make model-tests`):

    make tests

`make sim BENCH=loop CORNER=ss_3v0_125c` runs one bench at one corner, and `make check` runs signoff on every configuration in `signoff/`. `make layout` draws the three drawn cells from their Magic scripts, `make rules` measures LU.b and the wide-line spacing on them with the project's own runset, and `make layout-plots` redraws their pictures (it needs ImageMagick). `make convey-crossings`, `make crossings` and `make mismatch200` are the runs outside CI that doc/corners.rst records, and `make column-plot` redraws the column bench's curve with the boost straps open and closed (it needs gnuplot). `make model-records` fits the model at typical and records its THD and full-linearity sweep beside the transistors', and `make model-timing` times its sweep against the transistors' (doc/model.rst). `make devices` rewrites the device table in doc/devices.rst, `make plots` redraws the curves in doc/plots from the last `make check` (it needs gnuplot), and `make datasheet` also rewrites the datasheet's tables from that run. CI runs `bash .ci/run`.

The project needs `signoff`, the sign-off command installed on the machine, besides xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Verilator with a C++ compiler, Tcl with tcllib and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending` the verdict is SIGNOFF OPEN, and Coltrac is not signed off.

## Layout of the tree

| Path | Content |
|---|---|
| xschem/ | the seven leaf cells, among them the shared bias block and the column's own bias |
| layout/ | one Magic Tcl script for each drawn cell, the GDS layer helpers, the pictures of the cells and the driver of the own runset |
| rules/ | the project's own runset for LU.b and the wide-line spacing |
| spice/ | the column cell with its loop breaks and the single conveyor (coltrac.spice), and the array of sixteen columns (coltrac_array.spice, typed out by coltrac_array.tcl with the basis of its strap and line estimates) |
| model/ | the real-number SystemVerilog model and its self-checking testbench, the model bench, its fit and its runs in Icarus Verilog and Verilator |
| benches/ | ngspice decks of the signoff benches, each with its post step in Tcl beside it, and the device sweeps |
| measure/ | the raw-file reader and the measurements that the post steps share |
| tests/ | tests of the measurement scripts, the rule check, the model's fit and testbench and the datasheet script, with their inputs in tests/cases, and the planted circuit and layout faults in tests/faults |
| crossings/ | the configuration of the crossing run outside CI |
| signoff/ | configurations (the whole circuit, kind models; the drawn output stage, kind analog), the locked limits and the pending list |
| doc/ | datasheet, design notes, model, error budget, design review, failures, device table, measurements, crossings and long mismatch runs, with the scripts that write the device table, the plots and the datasheet's tables |
