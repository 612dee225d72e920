Design notes
============

These notes give the operating point, the reasons behind the sizes that the schematics label, the loops and the layout.
Figures from ``make check`` use the three drawn cells (coltrac_output, coltrac_comp_lower, coltrac_comp_upper) extracted, capacitance only, and the input stage and bias block as schematics with estimated wire loads.
Figures from a single bench name it (``make sim BENCH=... CORNER=...``), and figures from a working deck that was not kept say so.
Figures of the real-number model are in doc/model.rst, and none appears here.

Operating point
---------------

IREF = 10 uA runs through the bias block's two stacked diodes (MC over MN0), and the block sinks a quarter of it, 2.5 uA, out of each column through a cascoded copy (MOC over MO).
In the column that current sets the PMOS diode MP0 (VBP), a copy of twice that current sets a stacked NMOS pair whose top is the cascode gate VCN and whose bottom is VBN, and an NMOS leg sets the PMOS cascode gate VBPC (coltrac_column_bias).
Each diode runs at the current density of the diode it replaced, so every branch current of the column is as before.
The single conveyor is one column on the same bias block, with the other fifteen sinks on VSS, where they carry no current.
The FCS tails idle at IB = 65 to 67 uA over the four corners, the series current at IB/3.
At ±200 uA the dynamic bias lifts IB to 264 to 323 uA over the four corners and the Y range (convey bench, ``make check``), against a 260 to 320 uA window that keeps the weak side of each FCS pair above 30 uA. Only ff_3v6_m40c at +200 uA and Vy = 1.2 V lies above it.
The rail current at Ix = 0 is 198.2 uA at tt_3v3_27c, less IREF and the load (idle bench, ``make check``), of which the boost takes 8 uA and the column's own bias and VR divider about 13 uA.

.. image:: plots/convey_error.png

Sizes
-----

- Input pair M1/M2 8u/8u at 4 uA each. The area is set by the Vx sigma budget, and the tail keeps only 0.19 V at Vy = 1.2 V and ss_3v0_m40c, so the pair cannot go to a lower gm/ID.
- Input mirrors M6/M7 and M8/M9 run 8 uA branches into the cascode M10 (64u/0.5u).
- Cascode boost: MPA and MNA pass 16 uA more through M10 alone, so that M10's input pole gm10/CC stays above the crossover that the small CG brings. Both copy one local reference (MPAR into the diode MNAR, MNB into the diode MPBR) at low gm/ID, the NMOS devices at L = 32 um for the Vx sigma, so that the two copies match to a few tenths of a percent. MPAC cascodes MPA from VBPC for channel-length matching.
- Miller capacitor CC 30 um square from X into M10's source, and CG 10 um square from G to VSS. CG sets the X inductance (next section), and about 0.3 pF of G's load is parasitic (output-stage gates, shifters, drains), so CG is now the smaller part.
- G clamps MCLP and MCLN (gated by VR) stay off in use and keep G within a threshold of VR at power-up.
- Tails M15 and M17 are three units each of 48u/4u (NMOS) and 128u/4u (PMOS), with one more unit as the mirror input M16 or M18. Their sources lie on straps of their own (VSST, VDDT), which the top ties to the rails.
- The compensation amplifiers run 10 uA tails, with loads at the tail unit's current density. The L and U filters are 200 rhigh squares with 3.8 pF, near 150 kHz.
- Level shifters: degenerated pairs (8u/2u NMOS, 16u/2u PMOS; rhigh 21 um and 26 um) with rppd loads of 0.5 um by 750 um. The rppd load keeps the idle shift flat over temperature, and rhigh's fall when hot raises the gain where the FCS needs more drive, so the bias law holds its window at every corner.
- Bias block: MN1 cascoded by MN1C from the IREF node, and a stacked PMOS diode pair (2.5 uA) for VBPC. The input tail, the PMOS shifter tails and the VCN leg stay simple mirrors, with the reason beside each.

Stability
---------

Every loop is broken one level above the leaves (spice/coltrac.spice, cell coltrac_core) and measured by Tian's double injection in the loop bench.
The Y-to-X loop is broken at X, with the sense input XS and the Miller capacitor's side XC both on the load side, the one node that every path of this loop passes.
The XS break alone is printed as a diagnostic (xs_pm_deg); it leaves the Miller path closed.
The tail loops are broken at the amplifier outputs, with the Miller capacitors across M16 and M18 (XCCL1 to XCCL4, XCCU1 to XCCU4) on the driver side.

Above the outer path's zero, near 3 MHz, the Y-to-X loop rests on the Miller path through M10, whose input pole sits at gm10/CC.
The phase lead between the two is set by the ratio of gm10 to the outer transconductance, which the 16 uA cascode boost raises.
CG then places the crossover between them: 22 MHz in the slowest case and up to 54 MHz at ±200 uA (``make check``).
The README gives the least margin of each loop from ``make check``.

.. image:: plots/current_gain.png

The current gain still peaks by 1.03 to 3.03 dB (stretch row current_gain_peaking, at most 1 dB, ``make check``), below the crossover, where the loop phase dips while \|T\| is still above unity. The smaller CG lowered it from 1.7 to 3.8 dB, because the crossover moved further above the outer zero.

The tailstep bench cross-checks the tail loops against their step response, with 0.2 uA stepped into D16 and out of D18.
It reads the tail straps, so each step includes the mirror input.

Operating point at full column current
--------------------------------------

ngspice's direct solve at Ix = ±200 uA lands on a second solution with both tails off, G at a rail and X beyond the other rail.
The DC sweeps of the convey bench start at Ix = 0 and follow the right branch, and the ac, loop and supply benches take their operating point from a transient start and print \|Vx - Vy\| there.
The crossing run showed that a supply ramp with +200 uA already flowing could reach that state when hot (doc/failures.rst); the G clamps remove it.
The rows startup_full_scale and startup_operating_point hold the power-up with ±200 uA flowing at every corner.

Layout
------

The output stage and both compensation amplifiers are drawn by one Magic Tcl script each (layout/), from the kit's device generators, and checked by signoff/coltrac_output.toml (kind analog): DRC, LVS, extraction and the row output_stage_transfer on the drawn block with both amplifiers (tails bench).

.. image:: plots/coltrac_output.png

- Each tail mirror is one row of eight half-units, A B C D D C B A with D the mirror input, a dummy at each end, one finger orientation and the same Metal3 straps over every unit. The source strap is fed at the row's centre, so its drop is symmetric like the order.
- The CMOS pairs sit beside their replicas in one row, one orientation, each PMOS in an n-well of its own tied to its source. Each shifter sits beside its replica.
- Resistors are banks of equal straight bars in series with a dummy bar at each end. EXTBlock and nSD, which Magic does not write for rhigh and rppd, are added to the GDS over each bar.
- MIM capacitors are units of at most 30 um, over no active device.
- A p+ ring surrounds each cell, with VSS the only substrate net. ``make rules`` measures LU.b and the wide-line spacing on all three cells (doc/measure.rst).

.. image:: plots/coltrac_comp_lower.png
.. image:: plots/coltrac_comp_upper.png

Large-signal path
-----------------

On a resistive column the conveyor stays exact (Iz follows -Ix), but X does not hold Vy, and the charge that the column fails to deliver is lost to the integrator.
Two mechanisms add up: the Y-to-X loop integrates on G, so X is inductive below its crossover, and the output stage can deliver no more than its present tail current until the dynamic bias catches up.

Hand estimate
~~~~~~~~~~~~~

Below the crossover Yx = gm_o (gm_in + s CC) / (s CG), an inductance L = CG / (gm_o gm_in) in parallel with a damping conductance.
A column of resistance R_col that changes by dI then settles with the time constant L / R_col and loses dI L / R_col of charge, whatever the bit-line capacitance.
The column bench's column is 1.78 to 2.23 kOhm at full scale (ff_3v6_m40c to ss_3v0_125c).
With L from \|Zx\| at 1 MHz (ac bench, Ix = 0, Vy = 1.6 V, input stage as it was before this change) the floor is:

.. list-table::
   :header-rows: 1

   * - Corner
     - \|Zx\| at 1 MHz
     - L
     - R_col
     - 0 to +FS
     - +FS to -FS
   * - tt_3v3_27c
     - 340 Ohm
     - 54 uH
     - 1994 Ohm
     - 2.7 %
     - 5.4 %
   * - ss_3v0_m40c
     - 310 Ohm
     - 49 uH
     - 2166 Ohm
     - 2.3 %
     - 4.6 %
   * - ss_3v0_125c
     - 554 Ohm
     - 88 uH
     - 2230 Ohm
     - 4.0 %
     - 7.9 %
   * - ff_3v6_m40c
     - 237 Ohm
     - 38 uH
     - 1785 Ohm
     - 2.1 %
     - 4.2 %

The 5 % row must also carry the large-signal loss, so we give the reversal floor at most 3 %, which asks for L of at most about 15 uH per kOhm of column, 33 uH at ss_3v0_125c.
More gm_o means more idle tail current, which costs the rail three times over through the series path and the replica, and gm_o grows only with its square root.
More gm_in costs twice its tail through the mirror branches, and a larger pair alone moves the outer zero past the crossover (a review trial lost the margin that way).
The cheapest term is CG: it costs no current, and the crossover that it raises is paid for by 8 uA more through M10, which keeps M10's input pole above the crossover.
The rail current at Ix = 0 rises from 179 to 187 uA (idle bench, schematic input stage, before the boost).

Boost arrangements
~~~~~~~~~~~~~~~~~~

We compared the two arrangements of the plan by hand before sizing.

- Series boost: CMOS pairs driven from G in parallel with the series path from D18 to D16. Any boost current passes both M18 and M16, so I15 = I17 holds at DC even if it leaks, and the tails grow by three times the boost. They follow through the compensation amplifiers and the Miller capacitors across M16 and M18, in roughly 0.1 to 0.3 us. Between D18 (about 2.5 V) and D16 (0.7 to 1.0 V at full scale) a pair driven straight from G leaves its PMOS in triode at ss_3v0_m40c, which is why the dynamic bias needs its level shifters. Its edge is two gate-source drops in series, about 2 nUT per e-fold, so 1 uA to 100 uA takes about 0.4 V at 125 C, more than the window between G's static excursion and 0.5 V.
- Tail boost: a detector for each direction of G, mirrored straight onto L and U. It acts in tens of nanoseconds, through the detector, one or two mirror poles near 100 MHz and the FVF that holds the detector's source. Its edge is one gate-source drop, nUT per e-fold, so 1 uA to 200 uA takes about 0.24 V at 125 C. Its cost is matching, because while it conducts the difference of its two copies enters Iz + Ix. At 1 uA of leak and a few percent of copy mismatch that is tens of nA, and during a change only the charge of the mismatch counts.

We chose the tail boost, because only it acts within the first 100 ns and only its edge fits between 0.23 V and 0.5 V at 125 C.

The boost leaf
~~~~~~~~~~~~~~

coltrac_boost has two mirrored halves.
For G above VR the detector MDA (NMOS, gate on G) has its source on S0A, which a flipped voltage follower holds at VR less the gate-source voltage of MDA's replica MF1A, plus 1 uA across the rppd ROA (333 kOhm).
MDA therefore stays off until G passes VR by that offset, and its edge tracks the NMOS threshold over process and temperature.
The follower's level shift MSFA holds MF1A's drain above its source, and as VR follows the supply from 1.5 to 1.8 V the replica needs more shift where the transistors are fast and hot. MSFA (1u/6u) and its PMOS counterpart MSFB (1u/8u) are long and run in strong inversion, so their overdrive grows as the mobility falls when hot. Over the twelve crossings of 3.0 and 3.6 V, -40 and 125 C and the three transistor corners (operating points at Ix = 0, Vy = 2.0 V), MF1A keeps at least 0.34 V and MF1B 0.41 V across it, and MPFA and MNFB keep 1.1 and 0.85 V with slow transistors at 3.0 V and -40 C.
RDA degenerates MDA so that the boost's transconductance stays near the output stage's own.
MDA's current is copied five times onto U (MPUA) and, through the 1:1 turn MPXA into MNXA, five times onto L (MNLA).
The half for G below VR is the PMOS mirror image, with a longer offset resistor (437 kOhm) because the PMOS detector's edge came earlier.
MNKA and MPKB keep about 10 nA in the diodes, so that no diode node floats in a DC solve. With them the output straps carry 0.11 to 0.20 uA at Ix = 0 at every crossing of supply, temperature and transistors, at most 0.45 uA over the convey sweep at the signoff corners, and up to 1.7 uA at the ends of the sweep with fast transistors at 125 C (doc/corners.rst), where the detectors reach the start of their edge.
The output devices' sources sit on VDDB and VSSB, which the top ties to the rails, so the convey bench reads the boost current there.
The replicas, offsets and followers take 8 uA at idle, and the boost adds two small gates (10u/0.5u and 20u/0.5u) to G.

Each FVF has a 0.2 pF capacitor on its high-impedance node (CFA, CFB) as its dominant pole, a 20 um capacitor across its offset resistor (COA, COB), so that the loop sees S0A and S0B directly at high frequency, and a 10 um capacitor from the follower's gate to its output (CFFA, CFFB), which carries FA to F2A past the long follower's 1/gm.
Without them the boost rang during a reversal (doc/failures.rst).
CFA and CFB also limit how fast the followers can take the detector current, which delays the boost by about 50 ns at ss_3v0_125c.

The boost is off at every small-signal bench's operating point.
The row boost_loop_phase_margin reads the Y-to-X loop where the boost carries 100 uA, half its full current.
The dynamic bias holds G inside its static range up to far beyond full scale, so that point lies at a column current of 0.7 to 1.5 mA, which the boostloop bench finds by a DC sweep for each polarity.

Operating point with the boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the boost in, ngspice's direct solve at Ix = ±200 uA lands on the working state at every corner and Vy = 1.2 and 2.0 V, without the transient fallback, except at ss_3v0_m40c and +200 uA, where gmin and source stepping still fail and the transient start finds the working state (a working deck with a plain operating point, not kept).
A tail that is off leaves G at a rail, where the boost conducts fully, so the direct solve no longer finds the dead state with every tail off.
Every bench runs under ngspice's KLU solver (signoff/coltrac.toml, [spice] options), which ran the idle bench in 14 s against 35 s under Sparse at tt_3v3_27c with the same rail current to the last digit printed, and the convey bench at ss_3v0_m40c with the figures of the run before it.
The ac, loop and supply benches keep their transient start, because one corner still needs it and the start costs little. The boostloop bench asks for no transient start, because one failed there at ff_3v6_m40c with a timestep too small. Since the column's own bias diodes came in, its fresh operating points at the boost's half current fall back on ngspice's transient start, which succeeds under Sparse and not under KLU. The boostloop and convey benches therefore run on Sparse with a 1 TOhm shunt from every node to ground (rshunt, at most 3.6 pA a node). Under it every convey run solves its operating points directly, where under KLU its first points fell back on the transient start at typical and fast transistors, and the boostloop runs take a fifth of the time, though some of their operating points still end in the transient start (doc/failures.rst).

Measured on the column bench (``make check``), X's inductance at Ix = 0 is 16 to 34 uH, and the 20 uA step loses 1.8 to 2.9 % of its own charge against a floor dI L / R_col of 0.8 to 1.4 %. About 1.2 to 1.5 points of the difference are X's static offset across the column, which the bench prints and does not subtract.
A full-scale change loses 4.1 to 6.2 % over the first microsecond (the row's limit is 5 %) and 15 to 28 % over the first 200 ns.

.. image:: plots/column_change.png

Start-up
--------

The startup bench ramps VDD, IREF, Y, the code pins and the load's mid-rail in 10 us, with the column current at its set value from the start, and times both tails (three quarters of each strap's current) to within 1 % of their final values.

.. image:: plots/startup.png

Array of sixteen columns
------------------------

The array (spice/coltrac_array.spice) places sixteen columns at a 330 um pitch with one bias block between columns 7 and 8.
Every column keeps its own input stage, output stage, amplifiers, boost, bias diodes and VR divider, on its own rails, and only IREF, Y and the code pins are shared.

Bias distribution
~~~~~~~~~~~~~~~~~

A gate voltage sent 2.6 mm along a rail that drops a few millivolts would carry the drop into every mirror, so the bias block sends a current to each column and the column makes its gate voltages from its own diodes on its own rails.
The sinks are cascoded, so a column's VDD does not move its current.
The copy into the NMOS stack (MPN) has no cascode, because a cascode gate taken from VBPC would close a loop through VBN with a second, zero-current state.
Its drain moves with VDD, which adds a little to the idle current's supply dependence (stretch row idle_ib_supply).
The diodes run at the old current density, so their gate voltages are as before, but VBN now sits on a diode of half the old current, which the boost's output devices kick at the boost loop's crossover. With the stack at 2.5 uA the boost loop's margin fell from 46.7 to 41.5 deg at ss_3v0_m40c. The stack now runs at 5 uA, with about 4 pF of MIM on VBN (three 30 um units), which gives 48.0 deg there and costs 2.5 uA of rail current (doc/failures.rst).

Each column keeps its 3 uA divider and its filter capacitor on VR.
One shared VR would take the kickback of fifteen columns through the gate-source capacitance of M12 and M14, and sixteen filters on one divider would lag the supply ramp by microseconds.

Rails and lines
~~~~~~~~~~~~~~~

The rails are TopMetal1 straps, 20 um wide, fed at both ends of the row.
At the kit's worst sheet resistance of 21 mOhm/sq that is 0.35 Ohm a pitch.
With every column at full scale, each rail carries about 7.5 mA, and a strap fed at both ends drops I R / 8 at its middle, about 3 mV.
The bias lines are Metal3, 0.5 um wide, up to 2.5 mm long, which gives up to 0.5 kOhm and 150 fF a line; they carry a DC current into a diode, so neither matters beyond start-up.
Y runs in Metal3, 1 um wide, from the middle of the row.
The generator spice/coltrac_array.tcl holds these estimates beside the values it writes.

Figures
~~~~~~~

The figures below come from ``make check``, with the three drawn cells extracted and the bias blocks, input stage and boost as schematics, as for the single conveyor.

- Start-up (array_start bench, Vy = 2.0 V, the pattern flowing): every column's Iz stays within 2 uA of its final value from 0.02 to 3.42 us after the 10 us ramp, the slowest at ss_3v0_m40c, against 5 us. X ends at most 0.89 mV from Y.
- Function: at the end of that run \|Iz + Ix\| is at most 0.18 uA in any column (ss_3v0_125c), against 3 uA.
- Rail drop (array bench): with every column at +FS and then at -FS each rail drops by at most 5.37 mV at ss_3v0_m40c and 5.62 mV at tt_3v3_27c, against 15 mV, and \|Iz + Ix\| stays within 0.26 uA.
- Rail current: 3172 uA at Ix = 0 at tt_3v3_27c, less IREF, so 198.2 uA a column with its share of the bias block, against 16 x 200 uA.
- Crosstalk (array_crosstalk bench): a resistive victim (column 8 at +100 uA) loses at most 0.0090 % of full-scale charge in the microsecond after the other fifteen go from 0 to +FS or back (ss_3v0_125c), and its Iz shifts by 0.0011 uA, against 0.2 % and 0.1 uA. Its X moves by up to 22 mV.

The slowest column at start-up is one that sinks full scale while the supply ramps.
Its X sits 1 to 1.8 V below Y until late in the ramp, Iz overshoots to about three times its final value as the loop takes hold, and the last few microamperes then fade slowly (a working run of the same bench at ss_3v0_m40c).
The crosstalk is small because every column keeps its own rails' view of VR and its bias, so the aggressors reach the victim only through the 5 mV of common rail drop.
