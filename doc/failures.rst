Design failures
===============

Each entry is a failure met while building the circuit and its layout, with its cause and what we changed.
Runs are on the schematic unless an entry names the extracted layout.

Miller loop left open by the Y-to-X break
-----------------------------------------

- Symptom: the loop bench read 8 deg of phase margin at 30 MHz at tt_3v3_27c, while the ac bench showed 15 dB of peaking near 30 MHz.
- Cause: the compensation capacitor ran from XS, the load side of the break, so the break opened the inner Miller loop together with the outer one.
- Fix: coltrac_input got a port X, and the capacitor now runs from X, the driver side. The loop then read 77 deg at 5.4 MHz.

Inner Miller loop peaks the current gain
----------------------------------------

- Symptom: with the outer loop at 77 deg, Iz/Ix still peaked by 16 dB near 30 MHz at Ix = 0.
- Cause: the inner loop (X, Miller capacitor, cascode source, G, FCS) crossed near 30 MHz with about 8 deg of margin, set by the pole at the cascode source (gm of a 16u/1u device at 4 uA).
- Fix: M10 64u/0.5u, mirror branches at 8 uA, and a smaller input gm (M1/M2 at longer L). Peaking fell to 1.4 to 5.1 dB over the corners. It is not gone, and the tracking error up to 10 MHz stays a stretch figure.

Positive local loop in the tail-loop measurement
------------------------------------------------

- Symptom: the tail loops read phase rising from 0 to +180 deg and margins above 400 deg.
- Cause: each amplifier carried its Miller capacitor from its own input to its own output. The amplifier is non-inverting from the sensed drain to its output, so with the loop broken at the output that capacitor closed a positive local loop.
- Fix: the capacitors moved into coltrac_output, across the mirror inputs (NG to D16, PG to D18), which invert. The closed circuit is unchanged, and the loop now reads a dominant pole and 50 to 84 deg.

Unequal tail-loop crossovers
----------------------------

- Symptom: lower loop at 0.65 MHz, upper loop at 2.5 MHz (tt_3v3_27c), against a ratio of at most 1.5.
- Cause: the PMOS input pair of the lower amplifier (1u/4u) had much less gm than the NMOS pair of the upper one.
- Fix: lower pair 10u/4u, upper pair 5u/4u. The crossovers now stay within a ratio of 1.3.

Dead state at full column current
---------------------------------

- Symptom: the ac and loop benches failed at ±200 uA with loop gains of -180 dB. The operating point had X at -0.6 V or 3.9 V, G at a rail and both tails off.
- Cause: a second DC solution, where the FCS devices conduct backwards and the amplifiers hold the mirror gates off. Node sets, source stepping and a small keep-alive current into D16 and D18 did not move ngspice off it.
- Fix: the benches take their operating point from ngspice's transient start, and print \|Vx - Vy\| there (rows ac_operating_point and loop_operating_point, at most 10 mV). The circuit itself is unchanged. Whether a real column can hold it in this state is still open.

CMOS pairs starved at ss_3v0_m40c
---------------------------------

- Symptom: the first whole run gave IB of 2 uA at idle at ss_3v0_m40c, and 42 uA of error at Vy = 2.0 V.
- Cause: the PMOS devices of the CMOS pairs had their bodies at VDD. The device table shows that such a pair needs about 1.6 V of shift at that corner, against 1.0 V on offer.
- Fix: the PMOS bodies of M20, M22 and their replicas go to their sources. IB at idle is now 64 to 67 uA at every corner.

Bias law steep when cold
------------------------

- Symptom: after the body change, IB at ±200 uA reached 435 to 495 uA at ss_3v0_m40c, and the residual there rose to 0.85 uA.
- Cause: the level shifters ran in weak inversion, where their gain grows as the temperature falls.
- Fix: shifter devices 1u/2u (NMOS) and 2u/2u (PMOS), in strong inversion. IB at ±200 uA is now 207 to 320 uA. That misses the plan's 260 uA floor at three corners, which stays a listed stretch figure.

Iz offset sigma over the limit
------------------------------

- Symptom: 0.70 uA Iz sigma over 30 samples at tt_3v3_27c, against 0.6 uA.
- Cause: the tail units (24u/2u NMOS) ran at gm/ID near 9 with 48 um2 each, so the mirror ratio error was about 1 %.
- First try: L = 4 um at the same width gave 0.35 uA, but the tails left saturation at ±200 uA at ss_3v0_m40c and the residual rose to 2.3 uA.
- Fix: 48u/4u NMOS and 128u/4u PMOS units. Iz sigma is 0.33 uA and the residual at ss_3v0_m40c is 0.055 uA.

Vx offset sigma over the limit
------------------------------

- Symptom: 3.17 mV over 30 samples after the input pair was shrunk to 4u/4u to lower its gm.
- Cause: 16 um2 input devices.
- Fix: 8u/8u input devices keep the gm low and give 2.16 mV. Longer mirror devices as well gave 1.6 mV but cost 27 deg of phase margin, so we kept them at L = 4 um.

Thin margins at ff_3v6_m40c
---------------------------

- Symptom: the first whole run that met every row had 56.2 deg of Y-to-X margin and 48.4 deg in the upper tail loop, both at ff_3v6_m40c.
- Cause: both crossovers rise at the fast cold corner (Y-to-X to 4.9 MHz).
- Fix: the Miller capacitor from X grew from 36 to 40 um square and the upper loop's from 36 to 39 um square. The margins are now 62.9 and 51.5 deg. The cost is a larger in-band tracking error (0.049 to 0.063 at ss_3v0_125c, limit 0.1) and THD (0.117 to 0.187 %, stretch).

Drive filter against the plan
-----------------------------

- Symptom: the drive filters (RFA/CFA, RFB/CFB) put their pole at 830 kHz, while the plan asks for at most a fifth of the slower tail loop's crossover, about 290 kHz at ss_3v0_125c.
- Trial: rhigh 250 squares with cmim 36 um square (232 kHz). At -200 uA and ss_3v0_125c, \|Iz/Ix + 1\| from 10 kHz to 1 MHz fell from 0.036 to 0.016 and up to 10 MHz from 0.67 to 0.62. The step settling grew to 2.2 us at tt_3v3_27c and 3.7 us at ss_3v0_125c, THD rose to 0.20 %, and at +200 uA the operating points of the loop bench at ff_3v6_m40c and of the ac bench at ss_3v0_125c were the dead state (\|Vx - Vy\| of 1.5 to 3.0 V). The figures of those runs at +200 uA are therefore not valid.
- Decision: we keep the 830 kHz filter, which meets every locked row, and list the difference from the plan in the design review.

Column step drives X to the rail
--------------------------------

- Symptom: after a step from 0 to +200 uA the bit-line moves by 2.2 to 2.5 V, and Iz settles in 1.1 to 1.7 us.
- Cause: M11 can sink only the idle tail current until the dynamic bias raises IB, and the bit-line charges at about 27 V/us meanwhile. The slow link is the up-shifter's output, which rises through its 255 kOhm load into the drive filter with a time constant of about 0.4 us.
- Attempts, each a step bench run at tt_3v3_27c (2234 mV and 1.24 us before):

  1. Drive filters shorted (RFA and RFB 1 um long, CFA and CFB 3 um square): 875 mV and 0.62 us. This undoes the fix of the first review's finding 2, so it only bounds what the filter costs.
  2. NMOS diodes across RFA and RFB, so that a large step bypasses the filter: 2234 mV and 1.25 us, no change, because the shifter output itself is slow.
  3. 18 um square feed-forward capacitors from G to the shifter outputs GA and GB: 2212 mV and 1.61 us.
  4. Both shifters at twice the current with half the load, which keeps the bias law and costs 8 uA: 0.85 us at tt_3v3_27c but 1.27 us at ss_3v0_125c (1.70 us before).
  5. As 4, with half the filter resistance: 1.13 us at ss_3v0_125c.

  Neither 4 nor 5 meets 1 us at the slow hot corner, and both cost current or filtering, so the circuit stays as it was.

- Analysis: even a loop that held X with a 50 MHz crossover would let a 200 uA step with a 10 ns edge move the 5 pF bit-line by about 200 uA / (5 pF 2 pi 50 MHz) = 130 mV, so the 50 mV excursion row is out of reach for this output stage. The settling row looks reachable with a faster bias path that stays out of the small-signal band.
- Fix: none yet. The case stays as the open rows step_x_excursion and step_settling.

Y-to-X margin read at the common break
--------------------------------------

- Symptom: with X broken on its driver side and both XS and the Miller capacitor on the load side, the loop read 30 to 37 deg (crossover 43 to 66 MHz), while the XS break had read 62.9 deg. \|Iz/Ix\| peaked by up to 5 dB.
- Cause: above the zero of the outer path (about 3 MHz) the loop rests on the Miller path through the cascode M10, whose input pole gm10/Cc sat at 17 MHz, below the crossover. The ratio of gm10 to the outer transconductance was 4.6 at ss_3v0_m40c (250 uS against 54 uS), which caps the phase lead between the zero and the pole. The input pair cannot go to a lower gm/ID, because its tail keeps only 0.19 V at Vy = 1.2 V.
- Attempts, each a loop and current-gain run of a working deck (the loop bench's Y-to-X break with the ac bench's Iz/Ix, on copies of the schematic netlists edited by hand, not kept) at the named corners:

  1. A load capacitor at G alone (0.5, 1 and 2 pF, same Cc): 44.8 to 57.4 deg at ss_3v0_m40c and Ix = 0, but 21 deg at ss_3v0_125c and ±200 uA, where the crossover fell to 3 MHz. There IB reached only 207 uA, so the weak side of the FCS carried 3.5 uA (next entry).
  2. The bias law mended (next entry) and 1 or 2 pF at G: 52 to 62 deg over the four corners, Ix = -200, 0 and +200 uA.
  3. A series R-C lead at G (2 to 8 kOhm with 4 to 8 pF): margins from 0.4 to 114 deg over the cases and the Iz bandwidth down to 2 to 7 MHz. Dropped.
  4. A scan of Cc (28 to 48 um square) against the G load (0.5 to 3 pF): no pair gave more than about 62 deg at every case.
  5. 16 uA more through M10 from a PMOS source into G and an NMOS sink at its source, mirrored from VBP and VBN: 62 to 76 deg, but 7 to 11 mV of systematic Vx offset, from channel-length modulation in the VBP leg.

- Fix: 8 uA more through M10 (cascode boost in coltrac_input) from MPA and MNA, which copy one local 2 uA reference (MPAR into MNAR, MNB into MPBR) at L = 16 um, with MPA cascoded by MPAC from the new VBPC. Cc is 34 um square and CG 25 um square. The margin reads 67.7 to 73.7 deg and the Iz bandwidth at least 14 MHz at every corner (the same working deck on the schematic netlists; ``make check`` gives the row's figures), the systematic Vx offset at most 0.6 mV, and the Vx sigma 2.43 mV over 30 samples (2.21 mV over 100). Copies of VBN and VBP in weak inversion had given 3.24 mV.

IB at full scale stops short when hot
-------------------------------------

- Symptom: IB at ±200 uA read 207 uA at ss_3v0_125c against 311 uA at ss_3v0_m40c, outside the 260 to 320 uA window at three corners.
- Cause: the up-shifter's load was rhigh, which falls by a fifth at 125 C, so its idle drop shrank to 0.52 V and the output clipped at VDD at 200 uA. The gain of the strong-inversion pair also fell by half from cold to hot.
- Fix: shifter loads of rppd (0.5 um by 750 um, flat with temperature) and source degeneration by rhigh (21 um NMOS, 26 um PMOS), whose fall when hot lifts the gain as the FCS needs more drive. Shifter devices 8u/2u and 16u/2u. IB at ±200 uA now reads 272 to 311 uA over the four corners (DC sweeps of a working deck on the schematic netlists).

Bias block that cannot start
----------------------------

- Symptom: after the cascodes went into coltrac_bias, the DC solve failed with gmin and source stepping.
- Cause: the NMOS cascode gate came from a diode stack fed by a PMOS copy of VBP, and VBP's own current ran through that cascode, so zero current was a solution.
- Fix: IREF runs through two stacked diodes (MC over MN0), so the cascode gate comes straight from the reference.

Start-up with the full column current
-------------------------------------

- Symptom: with -200 uA flowing during the supply ramp, the tails settled 5.77 us after the ramp at ss_3v0_m40c.
- Cause: the tails overshoot to about 900 uA during the ramp and recover only as the 100 kHz filters on L and U catch up, since each amplifier compares the fast mirror input with a slow copy of its tail node.
- Trials (startup bench at ss_3v0_m40c): an RC filter on each replica drive as well gave 0.73 us at Ix = 0 but still 5.77 us at -200 uA; faster drive filters (rhigh 50 um, cmim 21 um) gave 5.28 us.
- Fix: the L and U filters at 200 squares (about 150 kHz): 3.71 us at -200 uA and 1.02 us at +200 uA. \|Iz/Ix + 1\| from 10 kHz to 1 MHz stays at 0.066 at ss_3v0_125c (0.066 before).

Tail current lost after extraction
----------------------------------

- Symptom: the convey, startup and tailstep benches read the tails from device currents, which the extracted netlist, with its devices renumbered, does not have.
- Fix: the sources of M15 to M18 are strapped to two ports of their own, VDDT and VSST, which the top ties to the rails. Benches that need the tail current put an ammeter there and take three quarters of the strap current, since the mirror input shares the strap.

Layout traps
------------

- The MOS generator takes its parameters flat, not as a braced list, and places a cell by its bounding box. Cells are placed by origin with getcell.
- Its gate vias leave Metal2 0.1 to 0.2 um from the source and drain strips, so the drawn cells contact the gates with their own vias.
- Fingers of HV PMOS drawn as separate cells each carry pSD and thick oxide, which sets a pitch of at least 4.08 um for 7.4u/2u fingers (pSD.b, TGO.e).
- Unit MIM capacitors on a 26.2 um pitch leave TopMetal1 gaps under TM1.b. One TopMetal1 plate spans the array.
- Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD. The layout scripts add both over each bar, equal to the pSD box that Magic draws there (Rhi.b), on the 5 nm grid. A first try with 33.335 um bars put them off the grid.
- The extracted output stage counts the tail gates' poly over the well as wiring capacitance (PG to VDD 318 fF, NG to VSS 131 fF), about what the device model already holds. The tail loops keep their margins with it (ss_3v0_125c: 54.1 deg upper, 72.0 deg lower).

Own rule check
--------------

- Symptom: the first runs of the project's LU.b check flagged NMOS areas 3 um from the tie ring, and the wide-line check found nothing even in a synthetic case with 0.20 um beside a 0.5 um Metal1 line.
- Cause: KLayout read sized(1.um, 2) as a growth of 1 um across and 2 database units up, and a separation check between a layer and a part of itself skips two shapes that both belong to that part.
- Fix: the tie area grows with octagon_limit, and the spacing check joins space on the wide part with separation from the narrow part. The tests in tests/run.tcl (group rules) now hold each rule kept and broken.

Dead state at power-up when hot
-------------------------------

- Symptom: in the crossing run, with +200 uA flowing during the supply ramp, X ended 2.4 V above Y at fs_3v6_125c and sf_3v6_125c, and the loop bench's transient start found the same state at ff_3v0_125c and fs_3v6_125c.
- Cause: X rose above VDD before the loop was alive and drove G to the rail. M11 then followed G as a source follower and lifted L to 2.47 V, the lower tail loop lifted D16 with it, and the series path between D18 (2.93 V) and D16 had no headroom left, so IB stayed at its idle value and could not take the column current.
- Fix: two clamp devices at G in coltrac_input, a PMOS (body at its source) and an NMOS, both gated by VR. They conduct only when G is a threshold away from VR, beyond its full-scale excursion, and keep L and D16 low enough for the series path. The case at fs_3v6_125c then settled 1.9 us after the ramp (startup bench), and the loop and start-up rows at ff_3v0_125c held.

Solver error in the Iz operating point
--------------------------------------

- Symptom: with the output stage extracted, the Iz offset sigma read 0.74 uA over 30 samples against 0.35 uA on the schematic, and with every device's mismatch switched off Iz still read +1.22 or -1.22 uA from one seed to the next.
- Cause: Iz is the difference of two 65 uA tails, and ngspice stopped the operating point at the default relative tolerance of 1e-4 with about 1.2 uA left in it. The extracted netlist's many more nodes made the error show.
- Fix: the offset bench solves its operating point at reltol 1e-7 (Iz sigma 0.37 uA over 30 samples, extracted), and the convey bench runs its sweeps at 1e-6.
- Second symptom: the crossing run still read 1.02 uA of residual at ss_3v3_27c with bcs passives and Vy = 2.0 V, all of it in the first point of one half sweep, which ngspice solves as a fresh operating point. A tighter operating point just before the sweep, a reset between the sweeps and a start one step off zero did not move that first point. An operating point of its own at reltol 1e-8 then failed to converge in a whole run (tt_3v3_27c, Vy = 1.2 V, and four offset samples), and ngspice's transient fallback stopped with a timestep too small.
- Fix: every Iz figure comes from a point that follows another in a sweep at reltol 1e-6. The convey bench starts its positive half sweep one step below zero, and its post step drops the first point of each half sweep. The offset bench reads the second point of a sweep from -2 uA to zero. That crossing case then read 0.011 uA (one rerun of its deck with the convey bench of that time), and at tt_3v3_27c the Iz sigma reads 0.37 uA and the Vx sigma 2.43 mV over 30 samples with every run converged. The post step's test plants a 5 uA error at each sweep's first point.
- Third symptom: in the first 200-sample run at tt_3v3_27c (``make mismatch200``), sample 192 of the convey bench stopped: the negative half sweep's fresh operating point at Ix = 0 failed in ngspice's direct solve, both gmin steppings, source stepping and the transient fallback, although the positive sweep's at -2 uA had converged in the same deck. Raising the iteration limit to 300 did not help, and a limit of 500 with 50 gmin and 50 source steps made both sweeps fail. The sample's circuit works: started at +2, -1 or -2 uA instead, the same half sweep ran through to -200 uA, and where X was printed at -200 uA (the starts at +2 and -2 uA) it lay within 0.1 mV of its value at the start.
- Cause: solver luck at one fresh operating point, not the circuit. ngspice solves the first point of every sweep from its own initial guess, so the same source value gives the same operating point in the same deck.
- Fix: both half sweeps start at -2 uA. The negative one then repeats the operating point that the positive one has already solved (the rerun of sample 192 read the same first-point Iz to ten digits in both), and the post step still drops both first points, so Ix = -2 uA is not read.

Model bench
-----------

- Symptom: the model bench stopped at ff_3v6_m40c on its first run at that corner, while the same deck had given figures at tt_3v3_27c.
- Cause: the bench took every ngspice line that named a singular matrix as an error. At ff_3v6_m40c the first operating point of the DC sweep meets a singular matrix and ngspice recovers by gmin stepping.
- Fix: only error lines, an interrupted simulation and a timestep too small stop the bench. The data is judged by what it holds: 200 points in the DC sweep, an ac run that falls by 3 dB, and a rail current for each code.
- Second symptom: the committed curve of Iz + Ix against Ix (doc/plots) showed a 1.1 uA spike at Ix = 0, which no row read.
- Cause: the plot script joined the convey bench's half sweeps with their first points, the fresh operating points that the convey bench's post step drops (Solver error in the Iz operating point).
- Fix: the plot script drops the same points, and the model bench does too.

Boost rang during a reversal
----------------------------

- Symptom: the first boost (detectors with their flipped voltage followers biased at 0.5 uA, 20u/1u and 40u/1u detectors) on a working column deck at tt_3v3_27c cut the charge error of 0 to +FS from 17 to 2.3 %, but during the +FS to -FS reversal Iz and X swung at about 7 to 10 MHz for the whole handover of the dynamic bias, X between -190 and +370 mV.
- Cause: the follower's output could be pulled down by only 0.5 uA, so MF2 stayed on after each burst of detector current, and the follower's loop ran through the offset resistor, whose node pole near 10 MHz left S0 high-ohmic at the loop's own frequency. The boost then arrived late and in bursts.
- Fix: 1 uA in the level-shift followers, a smaller MF2, and COA and COB across the offset resistors. The reversal then settled without ringing and its charge error fell to 5.5 % (the same working deck).

Follower loop ringing at idle
-----------------------------

- Symptom: with COA and COB in place, the step bench at tt_3v3_27c showed 0.8 uA spikes in Iz every 34 ns at a steady +200 uA, and a transient of the boost alone showed F2A moving by 0.12 V with G held at VR.
- Cause: the flipped voltage follower had two poles near 30 MHz, at FA (0.5 uA bias) and at S0A, and rang by itself.
- Fix: 1 uA bias at FA and FB and a 0.2 pF capacitor there (CFA, CFB) as the dominant pole. The spikes are gone at all four corners. The capacitor slows the follower, which delays the boost by about 50 ns at ss_3v0_125c (next entry).

Boost copies unequal
--------------------

- Symptom: in the first DC sweeps of the boost alone, the G-below-VR half put 20 to 55 % more current onto U than onto L at 0.5 to 0.6 V of excursion.
- Cause: channel-length modulation in 0.5 um mirrors, whose drains sit at different voltages in the two copies.
- Fix: L = 1 um in every mirror of the boost. The copies now differ by 2 to 20 % at 100 uA, which enters Iz only while the boost conducts.

X inductance against the loop margin
------------------------------------

- Symptom: the X inductance, 38 to 88 uH over the corners, alone costs 4.2 to 7.9 % of full-scale charge in a reversal on the column bench.
- Attempts, each an ac and loop run of a working deck on hand-edited copies of the input stage's netlist at the four corners:

  1. CG removed (CC 34 um, cascode boost 8 uA): \|Zx\| at 1 MHz of 69 to 138 Ohm, but 42 to 56 deg of margin with crossovers of 35 to 75 MHz, above M10's input pole and the output stage's poles.
  2. CG 16 um: 138 to 307 Ohm, 56.4 deg at ss_3v0_125c and -200 uA (crossover 27 MHz), still above the goal.
  3. CG 16 um with CC 27 um: the crossover fell to 10 to 21 MHz while the outer zero rose towards it, and the current gain peaked by 4.1 to 6.2 dB at Ix = 0.
  4. CG 12 um, CC 34 um, 8 uA through M10: 108 to 233 Ohm, 51.0 deg at ss_3v0_125c and -200 uA, with M10's pole too close to the crossover.
  5. CG 12 um, CC 34 um, 16 uA through M10: 57.4 deg, CC now too large for the higher crossover.
  6. CG 11 um, CC 32 um, 16 uA: every case met with 57.8 deg at least.
  7. CG 10 um, CC 30 um, 16 uA from the old 2u/16u reference: every loop case met, but the Vx sigma read 2.86 mV over 30 samples against the 2.5 mV design target, from the mismatch of the two 16 uA copies.

- Fix: CG 10 um, CC 30 um, 16 uA through M10 from a reference whose NMOS devices are 4u/32u. \|Zx\| at 1 MHz (Ix = 0, Vy = 1.6 V) reads 93 to 200 Ohm, the margin at least 60.1 deg, the peaking 0.86 to 2.76 dB (lower in every case), the Vx sigma 2.40 mV and the rail current 187 uA at tt_3v3_27c (schematic runs of the ac, loop, offset and idle benches, before the boost). The systematic \|Vx - Vy\| at the ac and loop benches' operating points rose from 0.64 to 0.91 mV at ss_3v0_125c, against a 10 mV row.

Column charge error at ss_3v0_125c
----------------------------------

- Symptom: the column bench misses 5 % at ss_3v0_125c, where the reversal loses 6.0 % and the rise 5.0 % of full-scale charge, while the other corners read 4.2 to 4.4 % (``make check``).
- Cause: at 125 C the boost's edge is softest (about 35 uA at 0.5 V of excursion) and L is largest (34 uH, a 3.1 % floor for the reversal). The follower behind each detector must slew 0.2 pF before it can take the detector current, so the boost arrives about 50 ns after the change, and the integrator loses the idle tail's shortfall meanwhile.
- Attempts, each the column bench (and the boostloop bench where named) on working decks with the drawn cells extracted:

  1. The boost alone, input stage as landed: 5.5 to 5.7 % at three corners and 8.7 % at ss_3v0_125c, nearly all of it the X inductance's floor.
  2. The boost with the lower-inductance input stage: 4.1 to 4.3 % and 5.9 % at ss_3v0_125c.
  3. CFA and CFB at 6 um square, so that the followers slew three times faster: 5.6 % at ss_3v0_125c, but the boost loop fell to 41.0 deg at ss_3v0_125c and 43.2 deg at ss_3v0_m40c.
  4. As 3, with the detectors' degeneration halved for a steeper edge: 5.5 %, and the boost loop fell to 30.8 deg.

- Decision: we keep 0.2 pF followers and raise MDA's degeneration to 4.7 kOhm for margin (46.6 deg at ss_3v0_m40c). The row stays open at ss_3v0_125c with its best figure. A follower biased from a class-AB source, or a lower L at that corner, are the next candidates.

Step bench with the boost
-------------------------

- Symptom: the step bench's ideal 200 uA source still drives X by 0.71 to 1.32 V, and Iz settles in 0.69 to 0.92 us at three corners (``make check``) but 1.28 us at ss_3v0_125c.
- Cause: an ideal current source has no resistance to slow it, so X slews at 40 V/us until the boost delivers, and even a loop crossing at 50 MHz would let X move by 130 mV. At ss_3v0_125c the boost's softer edge and the slower dynamic bias leave Iz outside 1 % for longer.
- Fix: none beyond the boost. step_x_excursion is out of reach with its three attempts in the row, and step_settling stays open at ss_3v0_125c.

Convey point lost to floating boost diodes
------------------------------------------

- Symptom: the first whole run with the boost read 0.73 uA of error and residual at ss_3v0_m40c and Vy = 1.6 V (0.14 uA before), all of it at the single point Ix = -76 uA, and the convey bench's operating points needed ngspice's transient fallback at that corner.
- Cause: with G inside its static range the boost's diodes (DA, NXA, DB, NXB) carry only leakage when cold, so their voltages are ill-conditioned and one sweep point stopped short of convergence.
- Fix: keep-alive devices of about 10 nA (MNKA from VBN into DA, MPKB from VBP into DB), which the 1:1 turns carry on to NXA and NXB. The same convey runs then read 0.056 uA at ss_3v0_m40c with no fallback, and the boost's static current rose to at most 0.53 uA (ss_3v0_125c, Vy = 2.0 V), against 1 uA.

Operating point of the array
----------------------------

- Symptom: the sixteen-column array found no operating point by Newton, gmin stepping or source stepping, and reached one only through ngspice's transient start after 3 min 47 s at tt_3v3_27c (a working deck, not kept). A dc sweep of the column currents from that start ran for more than 10 min without passing its first point.
- Cause: a plain Newton attempt leaves the sixteen columns at a singular start, and a dc sweep makes that attempt before its transient start whatever optran says.
- Fix: the array bench skips the dc sweep and visits zero, +FS and -FS as stretches of one transient after a single transient start (about 3 min CPU a corner). The crosstalk bench needs a dc sweep for the static shift and starts it with an idle event-driven instance, which sends the first point straight to the transient start.

Unsettled transient start
-------------------------

- Symptom: the crosstalk bench's first dc point read the victim's Iz at -99.38 uA, while every later point read -100.03 uA, a false static shift of 0.64 uA against a 0.1 uA row.
- Cause: ngspice's transient start returns the state at the end of its 10 us run, before the slowest loops have settled, and does not solve the operating point again from there.
- Fix: in the crosstalk bench the event-driven instance changes state after the transient start, so that ngspice solves once more by Newton from it, and the dc point and the transient's level before the step then agree (-100.026 uA). The array bench reads the rail current over the third microsecond after the transient start instead of at its first point.

Boost loop operating points under KLU
-------------------------------------

- Symptom: with the KLU solver set for every run, the boostloop bench found no operating point at the boost's half current at three corners (tt_3v3_27c, ss_3v0_m40c, ss_3v0_125c). Newton, gmin and source stepping failed, and ngspice's transient start then stopped with a timestep too small (``make check`` of the array's first whole run).
- Cause: with the column's new bias chain the direct solve no longer converges at 0.7 to 1.5 mA of column current, and under KLU the transient start that follows fails as well. The same deck under Sparse reaches the working state through the transient start (a working deck at tt_3v3_27c, v(x) 1.6026 V, boost 99.98 uA). The netlist before the bias change converged under either solver.
- Fix: the boostloop bench selects Sparse in its own deck (``.options sparse``), and every other bench keeps KLU, which runs the whole of CI in about two thirds of the CPU time.

Boost loop margin after the bias change
---------------------------------------

- Symptom: with the column's own bias diodes, each at 2.5 uA, the boost loop's margin at ss_3v0_m40c fell from 46.7 to 41.5 deg (boostloop bench, +1.04 mA), against 45 deg. The other loops moved by about a degree.
- Cause: VBN came from a 2.5 uA diode instead of a 10 uA one, at the same current density, so its impedance was four times higher, and the boost's output devices couple into it near the loop's crossover.
- Attempts, each the boostloop and startup benches at ss_3v0_m40c on working trees:

  1. 4 pF of MIM on VBN: 46.1 deg (start-up not run).
  2. 8 pF on VBN: 47.4 deg, but the start-up at Ix = 0 took 6.26 us, because the 2.5 uA copy charges the capacitor for about 2.6 us.
  3. The NMOS stack at 5 uA, no capacitor: 43.7 deg, start-up 3.20 us.
  4. The stack at 5 uA with 4 pF on VBN: 48.0 deg, start-up 1.31 us (3.88 us with -200 uA flowing), rail current 198.2 uA at tt_3v3_27c.
  5. The boost's VBN through 100 kOhm and 4 pF of its own, the stack at 2.5 uA: start-up 4.16 us. Its boostloop run found its operating points so slowly that it was stopped after 17 min, so its margin is not known.

  Capacitors on VBP and on all four bias nodes made the operating points as slow to find, and those runs were stopped after 14 min.
- Fix: attempt 4. It leaves 1.8 uA of the single conveyor's 200 uA.

Boost conducting at rest with fast transistors at 3.6 V and 125 C
------------------------------------------------------------------

- Symptom: at ff (bcs passives), 3.6 V, 125 C the convey bench read \|Iz + Ix\| of 8.08 uA and a gain error of 2.19 %, and 3.54 uA and 0.97 % with typical transistors there. The boost's straps carried 19.0 and 15.6 uA at Ix = 0 and up to 56 uA over the sweep. The four locked corners pair 125 C only with slow transistors at 3.0 V, where the straps carried 0.54 uA.
- Cause: each flipped follower held its replica's drain at a level shift from the follower's output (F2A + VGS of MSFA, F2B - VSG of MSFB), which does not move with VR. With fast transistors at 3.6 V and 125 C MF1A had 24 mV across it and MF1B 8 mV, so their gate-source voltages rose to carry 1 uA, S0A and S0B moved by as much, and the detectors conducted at rest. MF1B had less than 0.06 V at most crossings at 125 C. With the straps opened the same sweep read 0.0011 %.
- Attempts, each on working trees, with operating points at the twelve crossings and the boostloop or column bench at one corner:

  1. rppd resistors of 500 and 800 kOhm in series with the followers' outputs, each bypassed by a capacitor: both replicas saturated, but the resistors' own capacitance loaded the followers, and the S0A and S0B peaks after a 2 uA step at tt_3v3_27c rose from 0.095 and 0.112 V to 0.124 and 0.167 V; bypass capacitors four and nine times larger changed little. With 10 % more offset, to bring the straps at the fast hot crossings under 1 uA, the column charge error at ss_3v0_125c rose from 5.98 to 7.05 %.
  2. Diode-connected PMOS devices in place of the resistors: the followers were as fast as before, but a diode's drop (0.56 to 1.09 V over the corners) does not fit between the two needs, and at the boost's half current at ss_3v0_m40c FA reached 2.69 V on a 3.0 V supply and FB fell to 0.16 V. The boostloop bench read a negative loop gain at 10 Hz on one polarity and 39.6 deg on the other. Under KLU the convey bench also found no operating point at ff, 3.6 V, 125 C and Vy = 2.0 V with this netlist (transient start stopped with a timestep too small).
  3. A 300 kOhm resistor on the NMOS side and a diode on the PMOS side: the boost loop read 42.0 deg at ss_3v0_m40c and +1.04 mA, against 48.0 deg before.
- Fix: long followers, MSFA 1u/6u and MSFB 1u/8u, in strong inversion, whose overdrive grows where the shift is needed, as the mobility falls when hot. A 10 um MIM from each follower's gate to its output keeps the follower out of the FVF loop at high frequency. MF1A keeps at least 0.34 V and MF1B 0.41 V over the twelve crossings, the S0A and S0B peaks are 0.086 and 0.111 V at tt_3v3_27c, and the boost loop reads 50.2 deg at ss_3v0_m40c. At the ends of the sweep with fast transistors at 125 C the detectors still carry their designed edge current, and the straps carry up to 1.7 uA there (doc/corners.rst). The rows function_hot_high_supply and gain_error_hot_high_supply keep the crossing in ``make check``.

Phase margin read a whole turn out
----------------------------------

- Symptom: after the fix above, the boostloop bench read 422 deg for the negative polarity at ss_3v0_m40c.
- Cause: a resonance near 100 kHz turns the loop phase by more than 180 deg between two points of the sweep, and the phase unwrap took the turn the wrong way.
- Fix: the margin is read between -180 and +180 deg at the crossover (62 deg here), and a test case with such a turn is in the project's tests.

CI over its CPU time
--------------------

- Symptom: the clean-clone CI run after the long followers passed, but took 179 min 35 s of user time against 150 (29 min 39 s wall).
- Cause: under KLU the convey bench's first points failed the direct solve at typical and fast transistors and ended in ngspice's transient start, twice in each of about 44 runs (34 to 63 s a run against 4 to 9 s at the slow corners), and the boostloop bench's operating points ended in the transient start under Sparse (169 to 522 s a run).
- Fix: both benches run on Sparse with a 1 TOhm shunt from every node to ground (rshunt=1e12). The convey runs then solve their operating points directly (none of the 50 in CI falls back), and the convey deck at tt_3v3_27c took 6.6 s against 34 s with the same figures. The boostloop runs still end in the transient start for some operating points, but the bench at ss_3v0_m40c took 1 min 37 s against 8 min 42 s. The next clean-clone run took 124 min 4 s of user time (21 min 9 s wall).
