.. Written by scripts/datasheet.tcl from table.md and values.csv of the run "make check". Changes belong in the script.

.. list-table:: Rows of the specification, make check
   :header-rows: 1
   :widths: 12 26 9 14 11 5 8 10

   * - Row
     - What it is
     - Limit
     - Worst, where
     - Typical (tt_3v3_27c)
     - Unit
     - Status
     - Source
   * - function_typical
     - largest \|Iz + Ix\| over Ix from -200 to +200 uA, default code
     - at most 3
     - 0.0175 at tt_3v3_27c
     - 0.0175
     - uA
     - met
     - extracted core
   * - function
     - largest \|Iz + Ix\| over Ix from -200 to +200 uA, default code, over the Y range
     - at most 3
     - 0.1365 at ss_3v0_125c vy=1.2
     - 0.0175 (vy=1.6)
     - uA
     - met
     - extracted core
   * - function_other_codes
     - largest \|Iz + Ix\| over Ix from -200 to +200 uA at the three other control codes
     - at most 3
     - 0.0238 at tt_3v3_27c code=3
     - 0.0238 (worst, code=3)
     - uA
     - met
     - extracted core
   * - gain_error
     - \|slope + 1\| of the least-squares line of Iz against Ix over +/-200 uA
     - at most 1
     - 0.0187 at ss_3v0_125c vy=1.2
     - 0.0011 (vy=1.6)
     - \%
     - met
     - extracted core
   * - residual
     - largest residual of Iz from that line over +/-200 uA
     - at most 1
     - 0.1015 at ss_3v0_125c vy=1.2
     - 0.0096 (vy=1.6)
     - uA
     - met
     - extracted core
   * - rx
     - r_x at DC, dVx/dIx at Ix = 0
     - at most 5
     - 1.538 at ss_3v0_125c vy=1.6
     - 0.898 (vy=1.6)
     - Ohm
     - met (stretch)
     - extracted core
   * - iz_offset_sigma
     - sigma of Iz at Ix = 0 over mismatch
     - at most 0.6
     - 0.3698 at tt_3v3_27c, sigma of 30 samples
     - 0.3698
     - uA
     - met
     - extracted core
   * - vx_offset_sigma
     - sigma of Vx - Vy at Ix = 0 over mismatch, for Vy from 1.2 to 2.0 V
     - at most 3
     - 2.4322 at tt_3v3_27c vy=1.2, sigma of 30 samples
     - 2.4268 (vy=1.6)
     - mV
     - met
     - extracted core
   * - bandwidth
     - -3 dB frequency of Iz/Ix with the bit-line and Z loads
     - at least 10
     - 13.779 at ss_3v0_125c ix_ua=0 vy=2.0
     - 16.243 (worst, ix_ua=0 vy=2.0)
     - MHz
     - met
     - extracted core
   * - phase_margin
     - phase margin of the Y-to-X loop
     - at least 55
     - 68.28 at ss_3v0_125c ix_ua=200 vy=1.2
     - 69.07 (worst, ix_ua=-200 vy=2.0)
     - deg
     - met
     - extracted core
   * - lower_loop_phase_margin
     - phase margin of the loop that copies the NMOS tail's drain onto its mirror input
     - at least 45
     - 68.88 at ff_3v6_m40c ix_ua=0 vy=1.2
     - 70.8 (worst, ix_ua=0 vy=1.2)
     - deg
     - met
     - extracted core
   * - upper_loop_phase_margin
     - phase margin of the loop that copies the PMOS tail's drain onto its mirror input
     - at least 45
     - 50.81 at ff_3v6_m40c ix_ua=0 vy=2.0
     - 52.31 (worst, ix_ua=0 vy=2.0)
     - deg
     - met
     - extracted core
   * - startup
     - time from the end of a 10 us supply ramp until the output stage holds its quiescent point
     - at most 5
     - 3.5442 at ss_3v0_m40c
     - 3.115
     - us
     - met
     - extracted core
   * - thd
     - THD of Iz at 100 uA amplitude and 100 kHz, on transistors
     - at most 0.1
     - 0.30451 at tt_3v3_27c
     - 0.30451
     - \%
     - missed (stretch)
     - extracted core
   * - supply_current
     - 3.3 V rail current at Ix = 0, less the reference and the load, from a settled transient
     - at most 200
     - 178.95 at tt_3v3_27c
     - 178.95
     - uA
     - met
     - extracted core
   * - model_icarus
     - largest \|Iz of the model - Iz of the extracted circuit\| over +/-200 uA, model in Icarus Verilog
     - at most 1
     - 0.00697 at ss_3v0_125c
     - 0.00049
     - uA
     - met
     - model against extracted core
   * - model_verilator
     - largest \|Iz of the model - Iz of the extracted circuit\| over +/-200 uA, model in Verilator
     - at most 1
     - 0.00697 at ss_3v0_125c
     - 0.00049
     - uA
     - met
     - model against extracted core
   * - gain_error_model
     - gain error of the model's own fine sweep, with parameters from that corner's block runs
     - at most 1
     - 0.01725 at ss_3v0_125c
     - 0.00109
     - \%
     - met
     - model against extracted core
   * - ib_full_scale_pos
     - quiescent tail current IB at Ix = +200 uA, bias law window
     - at least 260, at most 320
     - 322.67 at ff_3v6_m40c vy=1.2
     - 293.82 (vy=1.6)
     - uA
     - missed (stretch)
     - extracted core
   * - ib_full_scale_neg
     - tail current IB at Ix = -200 uA, bias law window
     - at least 260, at most 320
     - 263.88 at ss_3v0_m40c vy=1.2
     - 285.38 (vy=1.6)
     - uA
     - met (stretch)
     - extracted core
   * - residual_mismatch
     - residual of the convey sweep in every one of 30 mismatch samples
     - at most 1
     - 0.888 at tt_3v3_27c sample 4
     - 0.888 (worst, sample 4)
     - uA
     - met (stretch)
     - extracted core
   * - gain_error_mismatch
     - gain error of the convey sweep in every one of 30 mismatch samples
     - at most 1
     - 0.0243 at tt_3v3_27c sample 4
     - 0.0243 (worst, sample 4)
     - \%
     - met (stretch)
     - extracted core
   * - tail_filter_error
     - largest \|Iz/Ix + 1\| from 10 kHz to 1 MHz, where the tail loops and the drive filter act
     - at most 0.1
     - 0.06857 at ss_3v0_125c ix_ua=200 vy=1.2
     - 0.02548 (worst, ix_ua=200 vy=2.0)
     - 1
     - met
     - extracted core
   * - tracking_error
     - largest \|Iz/Ix + 1\| from 10 kHz to 10 MHz
     - at most 0.1
     - 0.94626 at ff_3v6_m40c ix_ua=0 vy=1.2
     - 0.87725 (worst, ix_ua=0 vy=1.2)
     - 1
     - missed (stretch)
     - extracted core
   * - step_x_excursion
     - largest \|Vx - Vy\| after a column current step from 0 to +200 uA and a reversal to -200 uA
     - at most 50
     - 2149.7 at ff_3v6_m40c
     - 1994.1
     - mV
     - missed
     - extracted core
   * - step_settling
     - Iz settling to 1% after each step of the step bench
     - at most 1
     - 1.4989 at ss_3v0_125c
     - 1.173
     - us
     - missed
     - extracted core
   * - ac_operating_point
     - \|Vx - Vy\| at the operating point of the ac bench; a dead state with every tail off reads volts
     - at most 10
     - 0.64311 at ss_3v0_125c ix_ua=200 vy=1.2
     - 0.50167 (worst, ix_ua=200 vy=1.2)
     - mV
     - met
     - extracted core
   * - loop_operating_point
     - \|Vx - Vy\| at the operating point of the loop bench; a dead state with every tail off reads volts
     - at most 10
     - 0.643 at ss_3v0_125c ix_ua=200 vy=1.2
     - 0.50166 (worst, ix_ua=200 vy=1.2)
     - mV
     - met
     - extracted core
   * - startup_full_scale
     - start-up after a 10 us supply ramp with the full column current already flowing
     - at most 5
     - 3.6906 at ss_3v0_m40c ix_ua=-200
     - 1.1639 (worst, ix_ua=-200)
     - us
     - met
     - extracted core
   * - startup_operating_point
     - \|Vx - Vy\| at the end of the start-up run; a dead state with every tail off reads volts
     - at most 10
     - 0.627 at ss_3v0_125c ix_ua=200
     - 0.5 (worst, ix_ua=200)
     - mV
     - met
     - extracted core
   * - current_gain_peaking
     - largest \|Iz/Ix\| above its low-frequency level
     - at most 1
     - 3.841 at ff_3v6_m40c ix_ua=0 vy=1.2
     - 3.312 (worst, ix_ua=0 vy=1.2)
     - dB
     - missed (stretch)
     - extracted core
   * - idle_ib_supply
     - change of the idle tail current IB between a 3.0 V and a 3.6 V supply
     - at most 1
     - 2.1976 at tt_3v3_27c
     - 2.1976
     - \%
     - missed (stretch)
     - extracted core
   * - model_simulators_agree
     - largest difference of Iz between the model's sweeps in Icarus Verilog and in Verilator
     - at most 1e-06
     - 0 at tt_3v3_27c
     - 0
     - uA
     - met
     - model
   * - model_testbench
     - failed checks of the model's own testbench with the corner's parameters, in both simulators
     - at most 0
     - 0 at tt_3v3_27c
     - 0
     - 1
     - met
     - model
   * - tail_step_ringing
     - undershoot of I17 after a 0.2 uA step out of D18, a cross-check of the upper loop's margin
     - at most 10
     - 5.21 at tt_3v3_27c
     - 5.21
     - \%
     - met (stretch)
     - extracted core
   * - tail_step_ringing_lower
     - undershoot of I15 after a 0.2 uA step into D16, a cross-check of the lower loop's margin
     - at most 10
     - 0.4 at ff_3v6_m40c
     - 0.1
     - \%
     - met (stretch)
     - extracted core
