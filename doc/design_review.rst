Design review
=============

The plan was reviewed twice before design work, by readers who had only the specification and the plan.
Each finding below is a failing case that they worked through by hand.
The last column names the row, bench or test that now covers it, and the figures are from the schematic (``make check``) unless a line says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1. Tail mismatch gives an even residual that grows with both tails, and no row measured it (tt_3v3_27c, one mismatch sample, full sweep).
     - Breaks verification, risk to the residual on real parts.
     - The residual line of the error budget is written in the gm-growth form. M15 to M18 are four times the first cut's area at L = 4 um, N stays 3, and IB at ±200 uA is printed against its window.
     - Stretch rows residual_mismatch and gain_error_mismatch (30 samples of the convey bench at tt_3v3_27c, worst 0.51 uA and 0.0086 %). The 200-sample run outside CI has not been run.
   * - 2. Unequal tail-loop dynamics make Iz/Ix dip at one end of the sweep, and the bandwidth reads about 1 MHz.
     - Breaks the bandwidth row.
     - One identical RC filter on each drive (RFA/CFA and RFB/CFB), with its pole at 830 kHz rather than the plan's fifth of the slower crossover (about 290 kHz). A 232 kHz filter halves the in-band error at -200 uA but slows the step settling to 3.7 us and raises THD, so we keep the faster one and list the difference. Both amplifiers have 10 uA tails and Miller capacitors of about 2 pF (cmim 36 and 39 um square), and their crossovers stay within a ratio of 1.3 at every corner.
     - Row bandwidth at ±200 uA at every corner (ac bench, at least 20 MHz). Stretch row tracking_error (10 kHz to 10 MHz). The bandwidth routine scans up from the lowest frequency and is tested on a response with a mid-band notch (tests, group drop).
   * - 3. With unity followers the bias law is too shallow, so the loop is weakest at ±200 uA.
     - Breaks the phase margin row at ±200 uA.
     - Differential level shifters with a gain of 2 to 3, in strong inversion so that the law keeps its slope over temperature. IB at ±200 uA reads 207 to 320 uA, which misses the 260 uA floor at three corners. At ss_3v0_125c and +200 uA, G rises by 0.36 V and the up-shifter's output comes within 0.1 V of VDD, where its gain compresses to 1.2, so more drive needs a larger shift than the plan's 0.75 to 1.0 V window. The loop and ac rows hold at ±200 uA, so we keep the lower figure and list it.
     - Rows phase_margin and bandwidth at ±200 uA at every corner (loop and ac benches). Stretch rows ib_full_scale_pos and ib_full_scale_neg (convey bench).
   * - 4. The Y-to-X phase budget does not close at ss_3v0_125c.
     - Breaks the phase margin or bandwidth row.
     - Indirect compensation from X into the source of the output cascode M10, 8 uA mirror branches, and a wide M10. The crossover is 2.4 to 4.1 MHz over the corners, with at least 62.9 deg. The phase table at ss_3v0_125c is in the design notes.
     - Rows phase_margin and bandwidth at ss_3v0_125c and ff_3v6_m40c, Ix = 0 and ±200 uA, Vy = 1.2 and 2.0 V (loop and ac benches).
   * - 5. A plain break at a tail loop's amplifier output measures another circuit.
     - Breaks verification of two rows.
     - Every loop is broken at one node above the leaves and measured by Tian's double injection. The Miller capacitors sit on the driver side of each break.
     - Loop bench (rows lower_loop_phase_margin and upper_loop_phase_margin). Tests, group loop: a two-stage loop with a 2 MOhm driver and 30 pF at the break reads its closed-form 60.9 deg within 1 deg. The tailstep bench steps 0.2 uA into D16 and out of D18 at every corner: after a 19 to 35 % spike through the Miller capacitors, the tails undershoot by at most 3.6 % with no further ringing (stretch rows tail_step_ringing and tail_step_ringing_lower).
   * - 6. The sigma budgets sit at 90 to 110 % of their limits.
     - Breaks both sigma rows.
     - Each sigma row is designed to its limit divided by 1.21. The Vx budget counts every pair in the signal path.
     - Rows iz_offset_sigma (0.33 uA) and vx_offset_sigma (2.16 mV), offset bench. The 200-sample run has not been run.
   * - 7. Start-up at ss_3v0_m40c runs past 5 us.
     - Breaks the start-up row.
     - 10 uA amplifier tails, a VR filter of 0.5 us, and an idle shift that the replica tracks.
     - Row startup at every corner (startup bench with the real divider, filter and IREF, 1.8 to 2.6 us).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - A column current step above the idle tail current drives the bit-line to the rail (default code, Vy = 1.6 V, 0 to +200 uA).
     - Breaks the read-out in use: the integrator receives the wrong charge.
     - Confirmed. The step bench shows X moving by 2.2 to 2.5 V and Iz settling in 1.1 to 1.7 us at the four corners. No fix yet; a fast path from G to both tails is the candidate.
     - Project rows step_x_excursion (at most 50 mV) and step_settling (at most 1 us), step bench at every corner, listed as open in signoff/pending.
   * - The compensation amplifiers turn the signal movement of L and U into Iz error (ss_3v0_125c, small ix at 3 to 5 MHz).
     - Breaks the tracking of Iz, which the bandwidth row alone does not see.
     - L and U reach the amplifiers through an RC low-pass (rhigh 300 squares, cmim 50 um square) with its pole near 100 kHz, more than ten times below the 1.4 to 2.7 MHz crossovers (now 200 squares, near 150 kHz: finding 12 below). With the filters shorted at ss_3v0_125c, \|Iz/Ix + 1\| from 10 kHz to 1 MHz rises from 0.036 to 0.17 at -200 uA and from 0.011 to 0.094 at Ix = 0 (one ac run at Vy = 1.2 and 2.0 V; at +200 uA that run's operating point was the dead state, which the row ac_operating_point reports, so it gives no figure).
     - Project row tail_filter_error (\|Iz/Ix + 1\| from 10 kHz to 1 MHz at most 0.1 at Ix = -200, 0 and +200 uA, every corner, ac bench, worst 0.063). Up to 10 MHz the figure is the stretch row tracking_error, which the roll-off of the current gain itself dominates.

Review of the first schematic
-----------------------------

The first circuit's netlists, benches and CI were read and run again, and its loops were measured at other breaks.
Finding 10 was checked by simulation and needed no change.
Figures are from the schematic at the four locked corners unless a line says otherwise; the extracted ones come from ``make check`` with the three drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 8. The Y-to-X margin was read at XS, where the Miller path from X stays closed. At the break common to both paths it read 30 deg at ss_3v0_m40c, ±200 uA.
     - The phase_margin row missed as the specification means it.
     - The core brings the Miller capacitor's X side out as XC, and the loop bench breaks X on its driver side with XS and XC on the load side. The compensation was mended with 8 uA more through the cascode M10, a 1 pF load at G and a 34 um Miller capacitor (five attempts in the failures note).
     - Row phase_margin at every corner, Ix = -200, 0, +200 uA, Vy = 1.2 and 2.0 V (loop bench, common break, crossover printed beside it); the XS figure stays as a diagnostic (xs_pm_deg). Stretch row current_gain_peaking (at most 1 dB). Loop test: four probes, each on a loop with its own load and closed-form margin.
   * - 9. The plan's loop targets were written for the XS break: under a 9 MHz ceiling the Iz bandwidth would fall near 3 MHz.
     - The plan's targets could not all be met.
     - The targets are read at the common break: the slowest case crosses at 9.3 MHz (ss_3v0_125c, Ix = 0) and the Iz bandwidth is at least 13.8 MHz. The spread of gm_o at full scale shrank with the mended bias law (IB at ±200 uA of 264 to 323 uA over the corners and the Y range).
     - Loop bench (ugb_mhz beside pm_deg); row bandwidth.
   * - 10. The tail loops are read with their local Miller loops closed.
     - None: checked.
     - A break on the gate net would join the amplifier's non-inverting path and the Miller capacitor into a positive local loop. The rows stay read at the amplifier output, where the loop left closed is one transistor with a drain-gate capacitor.
     - Rows lower_loop_phase_margin and upper_loop_phase_margin; tailstep bench (stretch rows tail_step_ringing and tail_step_ringing_lower).
   * - 11. The bias block had simple mirrors where the specification names cascode mirrors.
     - The block differed from its description, and branch currents followed the rail.
     - IREF runs through two stacked diodes whose top is the NMOS cascode gate, MN1 is cascoded by MN1C, and a stacked PMOS diode pair gives the PMOS cascode gate VBPC. The input tail (0.2 V at Vy = 1.2 V), the PMOS shifter tails and the VCN leg stay simple mirrors, with the reason beside each. The idle IB still moves by 2.2 % from 3.0 to 3.6 V at tt_3v3_27c, through the simple legs in the output stage.
     - Stretch row idle_ib_supply (supply bench, at most 1 %, missed at 2.19 %).
   * - 12. Start-up with the column current flowing was not a row.
     - A part that powers up with its column active could stay dead.
     - At -200 uA the tails settled 5.8 us after the ramp at ss_3v0_m40c, held back by the 100 kHz filters on L and U. Those filters now sit near 150 kHz.
     - Project rows startup_full_scale (Ix = ±200 uA, at most 5 us) and startup_operating_point (\|Vx - Vy\| at the end, at most 10 mV, Ix = -200, 0, +200 uA) at every corner.
   * - 13. A full-scale column step leaves X off Y for about a microsecond.
     - The read-out is wrong at short integration windows; no specification row sees it.
     - No change here: a boost leaf between D18 and D16 is planned after the specification stands, so the drawn output stage keeps G, VR, D16 and D18 on its pins.
     - Project rows step_x_excursion and step_settling, open in signoff/pending with their attempts.

Review of the large-signal path
-------------------------------

The plan for the large-signal path and the array was reviewed once more by reading, with review runs on the landed schematics.
Finding 18 concerns the model's X port, which comes later.

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 14. The charge-error floor was set by the wrong mechanism: below the crossover X is an inductance L = CG / (gm_o gm_in) of 38 to 88 uH, and a 2 kOhm column changing by full scale loses dI L / R_col, 2.1 to 4.0 % of full-scale charge for 0 to +FS and 4.2 to 7.9 % for a reversal (ss_3v0_125c worst).
     - High: a boost alone could not meet the row.
     - The column bench's resistance is fixed (16 rppd rows of 1u by 120u from 1 kOhm drivers, 1.78 to 2.23 kOhm at full scale over the corners). CG went from 25 to 10 um square, with CC 30 um and 16 uA more through M10 for the margin, which lowers L at Ix = 0 to 16 to 35 uH (ac bench, ``make check``). The hand estimate is in the design notes.
     - Rows column_charge_error (at most 5 %), column_charge_error_goal (stretch, 1 %) and column_x_excursion (stretch) on the column bench, and x_impedance (stretch, \|Zx\| at 1 MHz, with L printed beside it) on the ac bench, every corner. The column bench prints a 20 uA step's charge error beside dI L / R_col from its own ac run of Zx.
   * - 15. A 10 nA off limit does not fit the dead zone: from G's static excursion (0.23 V at ss_3v0_125c) to full current at 0.5 V there is room for about 6 e-folds at 125 C.
     - High: the boost would either leak or lag.
     - The boost leaks at most 1 uA in the static range, which with a few percent of copy mismatch is tens of nA in Iz. Its detectors turn on one gate-source drop past an offset of 1 uA in an rppd resistor, against replicas from VR, so the edge tracks the FCS devices. Its loop is read where it carries 100 uA, half its full current, which the dynamic bias lets happen only at 0.7 to 1.5 mA of column current.
     - Rows boost_static_current (convey bench, Vy = 1.2 and 2.0 V) and boost_loop_phase_margin (boostloop bench, either polarity) at every corner, and overrange_recovery (overrange bench, ±300 uA back to ±100 uA, at most 2 us).
   * - 16. The array's rail current was undercounted: at +FS a column draws about 290 uA through each tail, 97 uA of series current and 80 uA of bias, so each rail carries about 7.5 mA for sixteen columns, and a 50 Ohm rail fed from one end would drop about 190 mV at the far column, where M17 has 0.34 V against a Vdsat of 0.29 V (ss_3v0_m40c).
     - Medium to high: far columns' tails would enter triode.
     - TopMetal1 straps, 20 um wide, fed at both ends, 0.35 Ohm a pitch at the kit's worst sheet resistance (spice/coltrac_array.tcl). The bias block sends each column a current of 2.5 uA, which the column's own diodes turn into its gate voltages (coltrac_column_bias), so a drop along the rail moves no mirror. The array bench reads at most 5.37 mV at ss_3v0_m40c with every column at +FS and then at -FS (``make check``).
     - Rows array_rail_drop (array bench, every column at +FS and then at -FS, at most 15 mV, ss_3v0_m40c) and array_function (array_start bench, every corner).
   * - 17. One VR divider cannot serve sixteen columns: sixteen filtered VR lines on the 260 kOhm divider make about 4.6 us, so VR still lags by about 0.3 V 3.3 us after the ramp (ss_3v0_m40c, Vy = 2.0 V, -FS flowing), and one shared line takes about 50 fC from each of fifteen columns going to +FS, about 2 pC lost by a resistive victim.
     - High for start-up and crosstalk; an ideal current source as victim would hide the loss.
     - Each column keeps its own 3 uA divider and filter across its own rails, inside coltrac_column_bias. The crosstalk victim is a resistive column as on the column bench.
     - Rows array_startup and array_startup_operating_point (array_start bench, every corner, Vy = 2.0 V, pattern flowing) and array_crosstalk_charge and array_crosstalk_static (array_crosstalk bench, tt_3v3_27c and ss_3v0_125c).
       ``make check``: start-up 3.42 us at worst (ss_3v0_m40c), victim charge error at most 0.0090 % and static shift 0.0011 uA (ss_3v0_125c).
   * - 18. With fast transistors at 3.6 V and 125 C the boost's replicas left saturation and its detectors conducted at rest.
     - High: gain error 2.2 %.
     - Long level-shift followers (MSFA, MSFB).
     - Rows function_hot_high_supply and gain_error_hot_high_supply (convey, 3.6 V, 125 C).
