.. Written by doc/datasheet.tcl from table.md and values.csv of the run "make check". Changes belong in the script.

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
     - 0.0694 at tt_3v3_27c
     - 0.0694
     - uA
     - met
     - extracted core
   * - function
     - largest \|Iz + Ix\| over Ix from -200 to +200 uA, default code, over the Y range
     - at most 3
     - 0.1651 at ss_3v0_125c vy=2.0
     - 0.0694 (vy=1.6)
     - uA
     - met
     - extracted core
   * - function_other_codes
     - largest \|Iz + Ix\| over Ix from -200 to +200 uA at the three other control codes
     - at most 3
     - 0.0844 at tt_3v3_27c code=0
     - 0.0844 (worst, code=0)
     - uA
     - met
     - extracted core
   * - gain_error
     - \|slope + 1\| of the least-squares line of Iz against Ix over +/-200 uA
     - at most 1
     - 0.0332 at ss_3v0_125c vy=1.2
     - 0.007 (vy=1.6)
     - \%
     - met
     - extracted core
   * - residual
     - largest residual of Iz from that line over +/-200 uA
     - at most 1
     - 0.0956 at ss_3v0_125c vy=1.2
     - 0.0217 (vy=1.6)
     - uA
     - met
     - extracted core
   * - rx
     - r_x at DC, dVx/dIx at Ix = 0
     - at most 5
     - 1.62 at ss_3v0_125c vy=2.0
     - 0.908 (vy=1.6)
     - Ohm
     - met (stretch)
     - extracted core
   * - iz_offset_sigma
     - sigma of Iz at Ix = 0 over mismatch
     - at most 0.6
     - 0.33134 at tt_3v3_27c, sigma of 30 samples
     - 0.33134
     - uA
     - met
     - extracted core
   * - vx_offset_sigma
     - sigma of Vx - Vy at Ix = 0 over mismatch, for Vy from 1.2 to 2.0 V
     - at most 3
     - 2.4405 at tt_3v3_27c vy=1.2, sigma of 30 samples
     - 2.4318 (vy=1.6)
     - mV
     - met
     - extracted core
   * - bandwidth
     - -3 dB frequency of Iz/Ix, Ix from a current source of high impedance into X, with the bit-line and Z loads
     - at least 10
     - 31.736 at ss_3v0_125c ix_ua=0 vy=2.0
     - 36.709 (worst, ix_ua=0 vy=2.0)
     - MHz
     - met
     - extracted core
   * - phase_margin
     - phase margin of the Y-to-X loop
     - at least 55
     - 60.9 at ss_3v0_125c ix_ua=200 vy=1.2
     - 62.22 (worst, ix_ua=200 vy=1.2)
     - deg
     - met
     - extracted core
   * - lower_loop_phase_margin
     - phase margin of the loop that copies the NMOS tail's drain onto its mirror input
     - at least 45
     - 69.39 at ff_3v6_m40c ix_ua=0 vy=1.2
     - 71.24 (worst, ix_ua=0 vy=1.2)
     - deg
     - met
     - extracted core
   * - upper_loop_phase_margin
     - phase margin of the loop that copies the PMOS tail's drain onto its mirror input
     - at least 45
     - 50.96 at ff_3v6_m40c ix_ua=0 vy=2.0
     - 52.51 (worst, ix_ua=0 vy=2.0)
     - deg
     - met
     - extracted core
   * - startup
     - time from the end of a 10 us supply ramp until the output stage holds its quiescent point
     - at most 5
     - 2.6658 at tt_3v3_27c
     - 2.6658
     - us
     - met
     - extracted core
   * - thd
     - THD of Iz at 100 uA amplitude and 100 kHz, on transistors
     - at most 0.1
     - 0.30007 at tt_3v3_27c
     - 0.30007
     - \%
     - missed (stretch)
     - extracted core
   * - supply_current
     - 3.3 V rail current at Ix = 0, less the reference and the load, from a settled transient
     - at most 200
     - 198.22 at tt_3v3_27c
     - 198.22
     - uA
     - met
     - extracted core
   * - model_icarus
     - largest \|Iz of the model - Iz of the extracted circuit\| over +/-200 uA, model in Icarus Verilog
     - at most 1
     - 0.00682 at ss_3v0_125c
     - 0.00072
     - uA
     - met
     - model against extracted core
   * - model_verilator
     - largest \|Iz of the model - Iz of the extracted circuit\| over +/-200 uA, model in Verilator
     - at most 1
     - 0.00682 at ss_3v0_125c
     - 0.00072
     - uA
     - met
     - model against extracted core
   * - gain_error_model
     - gain error of the model's own fine sweep, with parameters from that corner's block runs
     - at most 1
     - 0.03209 at ss_3v0_125c
     - 0.00699
     - \%
     - met
     - model against extracted core
   * - function_hot_high_supply
     - largest \|Iz + Ix\| over Ix from -200 to +200 uA, default code, at 3.6 V and 125 C
     - at most 3
     - 0.4174 at ff_3v6_m40c temp=125 vdd=3.6 vy=2.0
     - 0.2255 (worst, temp=125 vdd=3.6 vy=2.0)
     - uA
     - met
     - extracted core
   * - gain_error_hot_high_supply
     - \|slope + 1\| of the least-squares line of Iz against Ix over +/-200 uA, at 3.6 V and 125 C
     - at most 1
     - 0.0955 at ff_3v6_m40c temp=125 vdd=3.6 vy=2.0
     - 0.0455 (worst, temp=125 vdd=3.6 vy=2.0)
     - \%
     - met
     - extracted core
   * - ib_full_scale_pos
     - quiescent tail current IB at Ix = +200 uA, bias law window
     - at least 260, at most 320
     - 323.13 at ff_3v6_m40c vy=1.2
     - 294.07 (vy=1.6)
     - uA
     - missed (stretch)
     - extracted core
   * - ib_full_scale_neg
     - tail current IB at Ix = -200 uA, bias law window
     - at least 260, at most 320
     - 263.83 at ss_3v0_m40c vy=1.2
     - 285.39 (vy=1.6)
     - uA
     - met (stretch)
     - extracted core
   * - residual_mismatch
     - residual of the convey sweep in every one of 30 mismatch samples
     - at most 1
     - 0.6858 at tt_3v3_27c sample 12
     - 0.6858 (worst, sample 12)
     - uA
     - met (stretch)
     - extracted core
   * - gain_error_mismatch
     - gain error of the convey sweep in every one of 30 mismatch samples
     - at most 1
     - 0.0184 at tt_3v3_27c sample 18
     - 0.0184 (worst, sample 18)
     - \%
     - met (stretch)
     - extracted core
   * - tail_filter_error
     - largest \|Iz/Ix + 1\| from 10 kHz to 1 MHz, where the tail loops and the drive filter act
     - at most 0.1
     - 0.07157 at ss_3v0_125c ix_ua=200 vy=1.2
     - 0.02584 (worst, ix_ua=200 vy=2.0)
     - 1
     - met
     - extracted core
   * - tracking_error
     - largest \|Iz/Ix + 1\| from 10 kHz to 10 MHz
     - at most 0.1
     - 0.6731 at ff_3v6_m40c ix_ua=0 vy=1.2
     - 0.58855 (worst, ix_ua=0 vy=1.2)
     - 1
     - missed (stretch)
     - extracted core
   * - step_x_excursion
     - largest \|Vx - Vy\| after a column current step from 0 to +200 uA and a reversal to -200 uA
     - at most 50
     - 1374.8 at ss_3v0_125c
     - 951.27
     - mV
     - missed
     - extracted core
   * - step_settling
     - Iz settling to 1% after each step of the step bench
     - at most 1
     - 1.2893 at ss_3v0_125c
     - 0.8666
     - us
     - missed
     - extracted core
   * - column_charge_error
     - charge lost over the first 1 us after a full-scale column change (0 to +FS, +FS to -FS, -FS to 0), in percent of 200 uA x 1 us
     - at most 5
     - 6.176 at ss_3v0_125c
     - 4.118
     - \%
     - missed
     - extracted core
   * - column_charge_error_goal
     - the same charge error against the goal
     - at most 1
     - 6.176 at ss_3v0_125c
     - 4.118
     - \%
     - missed (stretch)
     - extracted core
   * - column_x_excursion
     - largest \|Vx - Vy\| after each full-scale change of the column bench
     - at most 50
     - 246.12 at ff_3v6_m40c
     - 242.63
     - mV
     - missed (stretch)
     - extracted core
   * - x_impedance
     - \|Zx\| at 1 MHz; the bench prints the inductance l_uh beside it
     - at most 100
     - 220.13 at ss_3v0_125c ix_ua=0 vy=1.2
     - 139.56 (worst, ix_ua=0 vy=1.2)
     - Ohm
     - missed (stretch)
     - extracted core
   * - boost_static_current
     - largest current in the boost's output straps over the convey sweep of +/-200 uA
     - at most 1
     - 0.446 at ss_3v0_125c vy=2.0
     - 0.2349 (worst, vy=2.0)
     - uA
     - met
     - extracted core
   * - boost_loop_phase_margin
     - Y-to-X phase margin at the column current where the boost carries 100 uA, half its full current, either polarity
     - at least 45
     - 50.18 at ss_3v0_m40c
     - 56.43
     - deg
     - met
     - extracted core
   * - overrange_recovery
     - time until \|Iz + Ix\| stays within 1 uA after +/-300 uA falls back to +/-100 uA
     - at most 2
     - 0.8997 at ss_3v0_125c
     - 0.4141
     - us
     - met
     - extracted core
   * - ac_operating_point
     - \|Vx - Vy\| at the operating point of the ac bench; a dead state with every tail off reads volts
     - at most 10
     - 0.92221 at ss_3v0_125c ix_ua=200 vy=1.2
     - 0.65817 (worst, ix_ua=200 vy=1.2)
     - mV
     - met
     - extracted core
   * - loop_operating_point
     - \|Vx - Vy\| at the operating point of the loop bench; a dead state with every tail off reads volts
     - at most 10
     - 0.92221 at ss_3v0_125c ix_ua=200 vy=1.2
     - 0.6672 (worst, ix_ua=200 vy=1.2)
     - mV
     - met
     - extracted core
   * - startup_full_scale
     - start-up after a 10 us supply ramp with the full column current already flowing
     - at most 5
     - 3.7283 at ss_3v0_m40c ix_ua=-200
     - 1.2787 (worst, ix_ua=-200)
     - us
     - met
     - extracted core
   * - startup_operating_point
     - \|Vx - Vy\| at the end of the start-up run; a dead state with every tail off reads volts
     - at most 10
     - 0.893 at ss_3v0_125c ix_ua=200
     - 0.655 (worst, ix_ua=200)
     - mV
     - met
     - extracted core
   * - current_gain_peaking
     - largest \|Iz/Ix\| above its low-frequency level
     - at most 1
     - 3.032 at ff_3v6_m40c ix_ua=0 vy=1.2
     - 2.483 (worst, ix_ua=0 vy=1.2)
     - dB
     - missed (stretch)
     - extracted core
   * - idle_ib_supply
     - change of the idle tail current IB between a 3.0 V and a 3.6 V supply
     - at most 1
     - 2.4389 at tt_3v3_27c
     - 2.4389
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
     - 5.19 at tt_3v3_27c
     - 5.19
     - \%
     - met (stretch)
     - extracted core
   * - tail_step_ringing_lower
     - undershoot of I15 after a 0.2 uA step into D16, a cross-check of the lower loop's margin
     - at most 10
     - 0.39 at ff_3v6_m40c
     - 0.11
     - \%
     - met (stretch)
     - extracted core
   * - array_function
     - largest \|Iz + Ix\| over the sixteen columns at a pattern of currents across +-200 uA, Vy = 2.0 V, settled at the end of the start-up run
     - at most 3
     - 0.158 at ss_3v0_125c
     - 0.071
     - uA
     - met
     - extracted core
   * - array_rail_drop
     - largest drop on either rail to any column, every column at +FS and then at -FS
     - at most 15
     - 5.3653 at ss_3v0_m40c
     - not run at tt_3v3_27c
     - mV
     - met
     - extracted core
   * - array_supply
     - rail current of the array at Ix = 0 less IREF, sixteen columns and the bias block
     - at most 3200
     - 3171.3 at tt_3v3_27c
     - 3171.3
     - uA
     - met
     - extracted core
   * - array_crosstalk_charge
     - charge error of a resistive victim column in the first 1 us after the other fifteen change by full scale, of 200 uA x 1 us
     - at most 0.2
     - 0.0089416 at ss_3v0_125c
     - 0.0073291
     - \%
     - met
     - extracted core
   * - array_crosstalk_static
     - static shift of the victim's Iz when the other fifteen columns go to full scale
     - at most 0.1
     - 0.0010735 at ss_3v0_125c
     - 0.0008695
     - uA
     - met
     - extracted core
   * - array_startup
     - time after a 10 us supply ramp until every column's Iz stays within 2 uA of its final value, pattern flowing, Vy = 2.0 V
     - at most 5
     - 3.3247 at ss_3v0_m40c
     - 0.5483
     - us
     - met
     - extracted core
   * - array_startup_operating_point
     - largest \|Vx - Vy\| over the columns at the end of the start-up run, a guard against a dead state
     - at most 10
     - 0.888 at ss_3v0_125c
     - 0.653
     - mV
     - met
     - extracted core
