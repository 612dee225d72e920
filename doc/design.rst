Design notes
============

These notes give the operating point, the reasons behind the sizes that the schematics label, the loops and the layout.
Figures from ``make check`` use the three drawn cells (coltrac_output, coltrac_comp_lower, coltrac_comp_upper) extracted, capacitance only, and the input stage and bias block as schematics with estimated wire loads.
Figures from a single bench name it (``make sim BENCH=... CORNER=...``), and figures from a working deck that was not kept say so.
Figures of the real-number model are in doc/model.rst, and none appears here.

Operating point
---------------

We bias every block from IREF = 10 uA, which runs through the bias block's two stacked diodes (MC over MN0), so that the IREF pin sits two Vgs up and serves as the NMOS cascode gate.
The FCS tails idle at IB = 65 to 67 uA over the four corners, the series current at IB/3.
At ±200 uA the dynamic bias lifts IB to 264 to 323 uA over the four corners and the Y range (convey bench, ``make check``), against a 260 to 320 uA window that keeps the weak side of each FCS pair above 30 uA. Only ff_3v6_m40c at +200 uA and Vy = 1.2 V lies above it.
The rail current at Ix = 0 is 179 uA at tt_3v3_27c, less IREF and the load (idle bench, ``make check``).

.. image:: plots/convey_error.png

Sizes
-----

- Input pair M1/M2 8u/8u at 4 uA each. The area is set by the Vx sigma budget, and the tail keeps only 0.19 V at Vy = 1.2 V and ss_3v0_m40c, so the pair cannot go to a lower gm/ID.
- Input mirrors M6/M7 and M8/M9 run 8 uA branches into the cascode M10 (64u/0.5u).
- Cascode boost: MPA and MNA pass 8 uA more through M10 alone. Both copy one local 2 uA reference (MPAR into the diode MNAR, MNB into the diode MPBR) at L = 16 um and low gm/ID, so that the two copies match to about 0.3 %. MPAC cascodes MPA from VBPC for channel-length matching.
- Miller capacitor CC 34 um square from X into M10's source, and CG (25 um square) from G to VSS. CG sets the inner loop's crossover between the outer path's zero and M10's input pole.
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
The phase lead between the two is set by the ratio of gm10 to the outer transconductance, which the cascode boost raises from 4.6 to about 14 at ss_3v0_m40c.
CG then places the crossover between them: 9.3 MHz in the slowest case (ss_3v0_125c, Ix = 0) and up to 29 MHz at ±200 uA (``make check``).
The README gives the least margin of each loop from ``make check``.

.. image:: plots/current_gain.png

The current gain still peaks by 1.7 to 3.8 dB (stretch row current_gain_peaking, at most 1 dB, ``make check``), at 3 to 6 MHz, below the crossover, where the loop phase dips to about -160 deg while \|T\| is still 2 to 3.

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

Start-up
--------

The startup bench ramps VDD, IREF, Y, the code pins and the load's mid-rail in 10 us, with the column current at its set value from the start, and times both tails (three quarters of each strap's current) to within 1 % of their final values.

.. image:: plots/startup.png
