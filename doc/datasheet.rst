Coltrac datasheet
=================

Coltrac is a class-AB negative second-generation current conveyor (CCII-) that reads out one column of an analog in-memory matrix-vector accelerator.
X holds the bit-line at the voltage applied to Y while a column current of up to ±200 uA flows into it, and Z returns Iz = -Ix to the integrator.
The circuit uses sg13_hv MOS devices of IHP SG13G2 and runs from a single 3.0 to 3.6 V rail at -40 to 125 C.
Two code pins select the quiescent current of the output stage, and a dynamic bias raises the tail currents with \|Ix\|.

Pins
----

The pins are those of the top cell ``coltrac``.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Positive rail, 3.0 to 3.6 V.
   * - VSS
     - supply
     - Ground, and the only substrate net.
   * - Y
     - input
     - High-impedance voltage input that sets the bit-line voltage Vy.
   * - X
     - current input
     - Low-impedance node on the bit-line. It is held at Vy while the column current Ix flows in.
   * - Z
     - current output
     - Returns Iz = -Ix into the integrator.
   * - IREF
     - bias input
     - Takes the 10 uA reference current into the bias block, which sits two gate-source voltages above VSS.
   * - CTL1
     - digital input
     - Upper bit of the code, at rail levels (VSS or VDD).
   * - CTL0
     - digital input
     - Lower bit of the code, at rail levels (VSS or VDD).

The code pins drive thick-oxide switches directly, because the kit's standard cells are 1.2 V devices and Coltrac has only the 3.3 V rail.

Block diagram
-------------

::

            Y ──► coltrac_input ──G──► coltrac_output ──────────► Z  (2 kOhm || 1 pF to 1.65 V)
      X ──┬───► (XS)    ▲              │ FCS pairs M11 to M14, tails M15/M17
    5 pF ═╧══ X ════════╧══════════════┘ series path M18, M19 to M22, M16
                   Miller from X           M15/M16 gates ◄── coltrac_comp_lower ◄── D16, L
                                           M17/M18 gates ◄── coltrac_comp_upper ◄── D18, U
                      G, VR ──► coltrac_boost ──► extra tail current onto L and U
    IREF ──► coltrac_bias ──IB, 2.5 uA──► coltrac_column_bias ──► VBN, VCN, VBP, VBPC, VR = VDD/2

The input stage senses X against Y and drives G, which steers the output stage.
Z carries the difference of the two tail currents, so Iz + Ix = I15 - I17.
The two compensation amplifiers hold each tail mirror's input drain at its tail's drain, which cancels channel-length modulation between them.
The boost adds equal currents to both tails once G leaves its static range by about 0.3 V, so that a full-scale column change is not held to the idle tail current while the dynamic bias catches up.
Over the static range it carries at most 0.45 uA at the four signoff corners, where every small-signal bench runs; at the twelve crossings of 3.0 and 3.6 V, -40 and 125 C and the three transistor corners it carries 0.11 to 0.20 uA at Ix = 0, at most 0.84 uA over the range with typical and slow transistors, and up to 1.7 uA at the ends of the range with fast transistors at 125 C.
The bias block sinks a quarter of IREF out of the column, and the column makes every gate voltage from that current with its own diodes and its own VR divider (coltrac_column_bias).
The single conveyor is one column of the array below on the same bias block, with one sink in use.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 125 C
   * - Reference current into IREF
     - 10 uA
   * - Bit-line voltage Vy
     - 1.2 to 2.0 V
   * - Column current Ix
     - -200 to +200 uA, from a current source of high impedance; the bandwidth row is judged so
   * - Bit-line capacitance at X
     - 5 pF
   * - Load at Z
     - 2 kOhm in parallel with 1 pF, to 1.65 V

The signoff corners are the four below. A few rows are judged at tt_3v3_27c alone, as their places in the table of rows show.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 40

   * - Corner
     - MOS process
     - VDD (V)
     - T (C)
     - Resistors, capacitors, HBT
   * - tt_3v3_27c
     - tt
     - 3.3
     - 27
     - typ
   * - ss_3v0_m40c
     - ss
     - 3.0
     - -40
     - wcs
   * - ss_3v0_125c
     - ss
     - 3.0
     - 125
     - wcs
   * - ff_3v6_m40c
     - ff
     - 3.6
     - -40
     - bcs

Codes
-----

CTL1 and CTL0 select the quiescent current IQ of the output stage in units.
Code 1 is the default, and every row is judged at it unless the row names another code.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 20 50

   * - Code
     - CTL1
     - CTL0
     - IQ (units)
     - Idle current
   * - 0
     - VSS
     - VSS
     - 1
     - IQ_CODE0
   * - 1 (default)
     - VSS
     - VDD
     - 2
     - IQ_CODE1
   * - 2
     - VDD
     - VSS
     - 3
     - IQ_CODE2
   * - 3
     - VDD
     - VDD
     - 4
     - IQ_CODE3

The idle current of each code at each corner is the model parameter of that name in the model table below: the 3.3 V rail current at Ix = 0, less IREF and the load, from the model bench's operating point at that code.
Only the default code is held to the specification's rail limit of 200 uA (row supply_current, at tt_3v3_27c). Codes 2 and 3 draw more by design, and every code conveys the full sweep at typical (row function_other_codes).

Array of sixteen columns
------------------------

The array top ``coltrac_array`` (spice/coltrac_array.spice) holds sixteen columns at a 330 um pitch and one bias block between columns 7 and 8.
Each column is the cell ``coltrac_column``, the same cell that the single conveyor uses, with its own input stage, output stage, amplifiers, boost, bias diodes and VR divider on its own rails.
Only the reference, Y and the code pins are shared.

::

                       IREF
                         │
          ┌──────────────┴──────────────┐
          │ coltrac_bias, 16 sinks      │  2.5 uA each, cascoded
          └──┬─────┬──── ... ────┬─────┬┘
             │IB0  │IB1          │IB14 │IB15    Metal3 lines, up to 2.5 mm
          ┌──┴──┐┌─┴───┐     ┌───┴─┐┌──┴──┐
          │col 0││col 1│ ... │col14││col15│    coltrac_column
          └┬───┬┘└┬───┬┘     └┬───┬┘└┬───┬┘
           X0  Z0 X1  Z1      X14 Z14 X15 Z15
    VDD ══╪═════ TopMetal1 strap, 20 um, fed at both ends ═════╪══ VDD
    VSS ══╪════════════════════════════════════════════════════╪══ VSS
    Y ─── Metal3 line from the middle of the row to each column's Y

.. list-table:: Pins of coltrac_array
   :header-rows: 1
   :widths: 14 18 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Rails, each fed at both ends of the row.
   * - Y
     - input
     - Bit-line voltage for every column.
   * - IREF
     - bias input
     - The 10 uA reference for the whole array.
   * - CTL1, CTL0
     - digital input
     - Code for every column, at rail levels.
   * - X0 to X15
     - current input
     - Bit-line of each column.
   * - Z0 to Z15
     - current output
     - Output of each column, Iz = -Ix.

.. list-table:: Budget of one column
   :header-rows: 1
   :widths: 46 24 30

   * - Item
     - Figure
     - Limit
   * - Rail current at Ix = 0, with a sixteenth of the bias block
     - 198.2 uA (array bench, tt_3v3_27c)
     - 200 uA
   * - of which the column's own bias diodes and VR divider
     - about 13 uA (2.5 uA into VBP, 5 uA through the NMOS stack, 2.5 uA for VBPC and a 3 uA divider)
     -
   * - Bias block, less IREF
     - nothing beyond the sinks, whose 2.5 uA each is counted in its column
     - 40 uA for the block
   * - Current in each rail at full scale
     - about 470 uA, estimated from the tail, series and bias currents at +FS
     -
   * - Rail drop to the column, every column at +FS or -FS
     - 5.37 mV (array bench, ss_3v0_m40c)
     - 15 mV

The array's rows are in the table below with their runs (array_function, array_rail_drop, array_supply, array_crosstalk_charge, array_crosstalk_static, array_startup and array_startup_operating_point).
Every column settles within 3.42 us of the supply ramp with a pattern of currents across ±200 uA flowing (ss_3v0_m40c), and holds \|Iz + Ix\| within 0.18 uA at the end of that run.
A resistive column beside fifteen that change by full scale together loses at most 0.0090 % of full-scale charge in the first microsecond, and its Iz moves by 0.0011 uA (ss_3v0_125c).
The rail and bias-line resistances are estimates for TopMetal1 straps and Metal3 lines, written beside the values in the array's generator, spice/coltrac_array.tcl.

Specification rows
------------------

The table holds every row of the signoff configuration, as ``make check`` judged it over the four corners.
The worst figure is the one with the least margin to the limit, and the place names the corner and the combination of Vy, Ix, code or sample.
The typical figure is the value at tt_3v3_27c.
Where a row has several combinations there, we give Vy = 1.6 V, or else the worst of them with its combination.

"Extracted core" means the three drawn cells (coltrac_output, coltrac_comp_lower, coltrac_comp_upper) extracted with capacitance only, and the input stage and the bias block as schematics.
Rows of the model compare the real-number model against that extracted core, except the two that judge the model alone: its two simulators' agreement and its testbench.

.. include:: datasheet_rows.rst

The table is written by ``tclsh doc/datasheet.tcl`` from ``table.md`` and ``values.csv`` of the last ``make check``, so corrections belong in that script.

Model
-----

The real-number SystemVerilog model (model/coltrac.sv) carries the X port, the current gain with its residual, two poles for the bandwidth and the rail current at each code.
Its parameters are fitted at each corner of ``make check`` to block runs of the extracted core, and the rows model_icarus, model_verilator and gain_error_model compare it with the extracted sweep.
doc/model.rst gives its equations, its fit and what it leaves out: the current gain's peaking, the bandwidth's growth with \|Ix\|, the tail loops' error from 10 kHz to 1 MHz (so its THD at 100 kHz is far below the transistors'), and the residual's dependence on Vy.

.. include:: datasheet_model.rst

Curves
------

The curves come from ``make check`` with the three drawn cells extracted, and ``make plots`` redraws them.
Where a curve marks a worst figure, the figure and its corner are those of the row in ``values.csv``.

Iz + Ix against Ix at Vy = 1.6 V, at every corner:

.. image:: plots/convey_error.png

\|Iz/Ix\| at tt_3v3_27c and Vy = 1.2 V, at the three column currents:

.. image:: plots/current_gain.png

\|Iz/Ix\| at every corner, at the column current and Vy of the least bandwidth, with that bandwidth marked at -3 dB:

.. image:: plots/current_gain_corners.png

Loop gain T of the Y-to-X loop at the case with the least phase margin (row phase_margin), broken at X by Tian's double injection, with the crossover marked:

.. image:: plots/loop_gain.png

Both tail currents after a 10 us supply ramp at the corner with the slowest start-up (row startup), with the settling time marked:

.. image:: plots/startup.png

-Iz and Vx - Vy after a +FS to -FS change on the column bench at tt_3v3_27c, with the boost's output straps open and closed (``make column-plot``, two runs of the column bench with the drawn cells extracted). The charge error over the first microsecond is 24.5 % with the straps open and 4.1 % with the boost:

.. image:: plots/column_change.png

Layouts
-------

The output stage and the two compensation amplifiers are drawn by one Magic Tcl script each (layout/) and pass DRC and LVS in signoff/coltrac_output.toml.
``make layout-plots`` draws their main layers from the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area (um²)
     - Content
   * - coltrac_output
     - 48925
     - FCS pairs, tail mirrors in common-centroid rows, series path, level shifters, code legs
   * - coltrac_comp_lower
     - 5529
     - NMOS tail loop amplifier with its L filter
   * - coltrac_comp_upper
     - 6344
     - PMOS tail loop amplifier with its U filter

The areas are signoff's figures from the run of signoff/coltrac_output.toml in ``make check``.

.. image:: plots/coltrac_output.png

.. image:: plots/coltrac_comp_lower.png

.. image:: plots/coltrac_comp_upper.png

What is not met
---------------

The status column of the table above gives each row's result in ``make check``.
The rows that are not met fall into two groups.

- A full-scale change on a resistive column (row column_charge_error) loses more than 5 % of full-scale charge at ss_3v0_125c, where the boost's edge is softest and the X inductance largest. The other corners lose 4.1 to 4.4 %.
- A full-scale step from an ideal current source (rows step_x_excursion and step_settling). Nothing that holds X through a loop can keep the 5 pF bit-line within 50 mV of a 200 uA step with a 10 ns edge, so step_x_excursion is out of reach, and Iz settles within 1 us at three corners but not at ss_3v0_125c.
- Stretch rows that miss their lines: column_charge_error_goal (1 %), column_x_excursion (50 mV), x_impedance (\|Zx\| at 1 MHz of 100 Ohm), ib_full_scale_pos (IB at +200 uA leaves the bias law window at ff_3v6_m40c), current_gain_peaking and tracking_error (the current gain peaks below the Y-to-X crossover, where the loop phase dips), idle_ib_supply (the simple legs of the output stage let the idle IB follow the supply) and thd. A stretch row gates nothing.

On a resistive column of about 2 kOhm the Iz bandwidth at Ix = 0 falls below 10 MHz, because X's inductance lets the column's resistance take the current above a few MHz.
