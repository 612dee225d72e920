Real-number model
=================

The model (model/coltrac.sv, module ``coltrac``) gives the array's system simulations the conveyor's DC transfer, its X port, its current-gain bandwidth and its rail current, with parameters fitted at each corner to the extracted core.
It runs in Icarus Verilog and Verilator from the same source and gives the same figures in both.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 66

   * - Port
     - Direction
     - Type
     - Meaning
   * - ix
     - input
     - real
     - column current into X (A)
   * - vy
     - input
     - real
     - voltage on Y (V)
   * - code
     - input
     - logic [1:0]
     - {CTL1, CTL0}
   * - vx
     - output
     - real
     - voltage on X (V)
   * - iz
     - output
     - real
     - current into Z (A), -Ix to first order
   * - idd
     - output
     - real
     - quiescent current of the 3.3 V rail, less IREF and the load (A)

Equations
---------

With u = Ix / 200 uA held within ±1 and Pn the Legendre polynomials:

- Vx = Vy + VX_OFFSET + R_X Ix
- Iz,static = IZ_OFFSET - (1 + GAIN_ERROR) Ix + RESIDUAL_P2 P2(u) + RESIDUAL_P3 P3(u) + RESIDUAL_P4 P4(u) + RESIDUAL_P5 P5(u)
- Iz follows Iz,static through H(s) = 1 / (1 + s / (Q w0) + s² / w0²), w0 = 2 pi F0
- idd = IQ_CODE0 to IQ_CODE3, by code

Over ±200 uA the Legendre terms are orthogonal to a straight line, so IZ_OFFSET and GAIN_ERROR come close to the best-fit line's offset and gain error, and the four residual terms hold what the line leaves.
On the 41 points of the fit the orthogonality is not exact, which is why the row gain_error_model reads the model's own sweep rather than GAIN_ERROR.
Beyond full scale the residual is held at its end value.
The two poles are stepped every TSTEP_NS (0.5 ns) with the exact transition matrix for an input held over one step, so the step size adds no error to the step response, and an input change is seen at the next update.
The defaults in the source are the fit at tt_3v3_27c.

Fit
---

The model bench (model/model.tcl, bench ``model`` of signoff/coltrac.toml) runs at every corner of ``make check``.
It writes benches/model.sp behind the corner's models and netlist, so the three drawn cells are simulated extracted, and runs three sets of block simulations on the whole circuit at Vy = 1.6 V and the default code:

- a DC sweep of Ix from -200 to +200 uA in 2 uA steps at reltol 1e-6, in two half sweeps from -2 uA like the convey bench. Each half sweep's first point is a fresh operating point and is dropped, which leaves 200 points.
- an ac run of Iz/Ix at Ix = 0, from a transient operating point.
- one operating point for each code, from a transient start, read as the idle bench reads the rail.

The transfer is a least-squares fit of P0 to P5 to the 41 points at multiples of 10 uA.
VX_OFFSET and R_X are the line through Vx - Vy within ±10 uA.
The two poles are the pair that gives the measured -3 dB frequency and the measured phase lag there, because at \|H\|² = 1/2 with lag theta, 1 - x² = sqrt(2) cos(theta) and x / Q = sqrt(2) sin(theta) for x = f / F0.
In the 24 runs of the ac bench in the clean-clone run before the model was added, the lag at the -3 dB frequency lay between 62 and 87 deg, so a pair of poles exists (one pole lags 45 deg there). The fit stops with an error below 45 deg.

The bench then compiles model/coltrac_tb.sv with the fitted parameters in both simulators and prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - icarus_error_ua, verilator_error_ua
     - largest \|Iz of the model - Iz of the extracted core\| over the 200 points of the DC sweep, 160 of which the fit did not see
   * - gain_error_pct
     - gain error of the least-squares line of the model's own sweep (801 points, 0.5 uA steps), the larger of the two simulators
   * - simulator_difference_ua
     - largest difference between the two simulators' sweeps
   * - testbench_failures
     - failed checks of the testbench with the corner's parameters, both simulators
   * - f3db_mhz, f0_mhz, q, rx_ohm, vx_offset_mv, iq_code0_ua to iq_code3_ua
     - the fitted parameters, for the record

The parameters of each corner are left in the run folder as coltrac_params.txt.
The datasheet's model table lists them for the four corners of ``make check``.

Testbench
---------

model/coltrac_tb.sv checks the model against the same equations written in another form: powers of u instead of Legendre terms, and the closed-form step response of the two poles instead of the transition matrix.
Its 67 checks cover the static transfer at 51 points from -250 to +250 uA (to 1 pA), Vx at both ends of the Y range (to 1 pV), the rail current at each code, four points of the response to a 100 uA step (to 10 pA), and the gain for a sine at F0/10 and at the -3 dB frequency (to 1 %).
``make model-tests`` runs it in both simulators with its own parameter set (underdamped, Q = 0.7), an overdamped one (Q = 0.4) and the critically damped one (Q = 0.5), and requires the two simulators' sweeps to be equal.
The tests in tests/model.tcl apply four planted bugs to copies of the model (a residual sign, the damping doubled, two codes swapped, the X offset's sign) and require the testbench to report failures for each.
The fit's tests use synthetic sweeps with a known gain error, offset and bow, synthetic two-pole responses on the ac bench's grid in both frequency orders, and empty or garbled input.

What the model leaves out
-------------------------

- The current gain's peaking. The transistors peak by 0.96 to 2.97 dB (row current_gain_peaking, ``make check``), a pole pair with a nearby zero pair that two poles cannot follow. The model matches the -3 dB frequency and the phase there, and it does not peak, because its Q stays below 0.71 at every corner (model table of the datasheet).
- The bandwidth's growth with \|Ix\|. The fit is made at Ix = 0, where the bandwidth is least, and the transistors reach about twice that at ±200 uA.
- The tail loops' error from 10 kHz to 1 MHz, up to 0.072 of \|Iz/Ix + 1\| at ±200 uA (row tail_filter_error). This sets the transistors' THD at 100 kHz, which the model does not reproduce (next section).
- The residual's dependence on Vy. The fit is made at Vy = 1.6 V. At ss_3v0_125c the residual over the Y range runs from 0.066 uA at 2.0 V to 0.097 uA at 1.2 V.
- The rail current's growth with \|Ix\|, and the X port's frequency dependence. X's inductance (16 to 34 uH at Ix = 0, column bench) and the boost are not modelled, so the model cannot reproduce the column bench's charge error.

Records
-------

``make model-records`` fits the model at tt_3v3_27c and runs the thd bench beside it (signoff sim, drawn cells extracted).
The figures below come from one run of it with the drawn cells extracted, on the circuit before the boost and the lower-inductance input stage. They were not run again on this tree.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt_3v3_27c
     - Model
     - Transistors
   * - THD of Iz, 100 uA at 100 kHz
     - 0.0024 % (both simulators)
     - 0.30 % (thd bench)
   * - gain error over ±200 uA
     - 0.00109 % (40001 points)
     - 0.00110 % (200 points)
   * - residual over ±200 uA
     - 0.0093 uA
     - 0.0096 uA
   * - largest \|Iz + Ix\|
     - 0.0172 uA
     - 0.0175 uA

The full-linearity sweep runs 40001 points at 10 nA steps in Verilator only, because Icarus needs minutes for it.
The model's THD comes from its static residual alone, so it is two orders below the transistors' figure, which the tail loops set.
The model must not be used for distortion at 100 kHz.

``make model-timing`` times the ±200 uA sweep in 2 uA steps at tt_3v3_27c: the model bench's deck cut after its DC sweep, rerun by ngspice alone, against the model's sweep of the same points after its 67 checks.
In one run on this machine, with other simulations running beside it, the transistors took 28.2 s, the model 1.61 s in Icarus (18 times faster) and 0.091 s in Verilator (311 times faster), and Verilator took 14.2 s to compile.
Run times depend on the load, so these figures are a record and gate nothing.
