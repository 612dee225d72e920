Crossings and long mismatch runs
================================

Beside the four locked corners, we ran the convey bench once at the twelve crossings of the specification's supply and temperature ranges with typical, slow and fast transistors, the shortest benches of the whole circuit once at further crossings, and the offset and convey benches with 200 fixed-seed mismatch samples.
None of these runs is part of CI.
Each used the netlists of ``make check`` at the time: the three drawn cells extracted (capacitance only), the other leaves as schematics with estimated wire loads.
The convey crossings are of the present circuit. The other two runs were made before the boost leaf and the lower-inductance input stage (CG 10 um, CC 30 um, 16 uA through M10) and have not been repeated since, so the loop, startup and idle benches at the crossings of the boost and of the new input stage are still to be run.

Convey bench at the twelve crossings
------------------------------------

``make convey-crossings`` runs crossings/coltrac_convey_crossings.toml: the convey bench at Vy = 1.2 and 2.0 V at each crossing of 3.0 and 3.6 V with -40 and 125 C, for typical transistors with typical passives, slow ones with worst-case passives and fast ones with best-case passives, as at the locked corners.
The table gives the worst figure of each crossing over both Vy, from the run on fae1b67, the tree of the long level-shift followers in the boost with the convey bench on Sparse (26 December 2026, build/signoff/convey_crossings, not committed; SIGNOFF PASS for that configuration, in 31 s on 8 cores).
Every row of the specification holds at every crossing; the boost's static current, a project row printed here as a stretch row, exceeds 1 uA only with fast transistors at 125 C.

============  ========  ========  ========  ==========
Crossing      Iz+Ix     Gain err  Residual  Boost
              (uA)      (%)       (uA)      straps (uA)
============  ========  ========  ========  ==========
tt_3v0_m40c   0.057     0.0039    0.012     0.15
tt_3v0_125c   0.201     0.0384    0.082     0.74
tt_3v6_m40c   0.061     0.0028    0.010     0.17
tt_3v6_125c   0.226     0.0455    0.083     0.84
ss_3v0_m40c   0.057     0.0056    0.020     0.14
ss_3v0_125c   0.165     0.0332    0.096     0.45
ss_3v6_m40c   0.057     0.0023    0.009     0.16
ss_3v6_125c   0.137     0.0234    0.050     0.50
ff_3v0_m40c   0.062     0.0044    0.015     0.17
ff_3v0_125c   0.319     0.0679    0.123     1.33
ff_3v6_m40c   0.071     0.0046    0.015     0.20
ff_3v6_125c   0.417     0.0955    0.152     1.68
============  ========  ========  ========  ==========

What the convey crossings show:

- The project rows function_hot_high_supply and gain_error_hot_high_supply hold the crossing of 3.6 V and 125 C with typical and fast transistors in ``make check``.
- At Ix = 0 the straps carry 0.11 to 0.20 uA at every crossing (read from the same run's sweeps), the share of the keep-alive devices and leakage.
- With fast transistors at 125 C the detectors reach the start of their edge at the ends of the sweep, and the straps carry 1.3 to 1.7 uA there. The gain error that this leaves, 0.10 % at worst, is a tenth of the limit.

Crossings
---------

``make crossings`` runs crossings/coltrac_crossings.toml: the convey bench at Vy = 1.2 and 2.0 V, the loop bench at Ix = -200, 0 and +200 uA and both Vy, the startup bench at Ix = -200, 0 and +200 uA, and the idle bench, against the specification's limits.
The passives corners pair the resistors and capacitors of one extreme with transistors of the other.

The table gives the worst figure of each row at each crossing, from the run after the G clamps went in.

=======================  ========  ========  ========  ======  ======  ======  ========  ==========  ========
Crossing                 Iz+Ix     Gain err  Residual  Y-X PM  Low PM  Up PM   Start-up  End Vx-Vy   Rail
                         (uA)      (%)       (uA)      (deg)   (deg)   (deg)   (us)      (mV)        (uA)
=======================  ========  ========  ========  ======  ======  ======  ========  ==========  ========
ss_3v6_125c              0.020     0.0016    0.010     67.0    72.1    54.3    3.64      0.43        180.4
ff_3v0_125c              0.034     0.0039    0.018     68.5    69.1    49.0    1.95      0.63        181.3
sf_3v0_m40c              0.025     0.0023    0.013     69.9    69.8    53.7    3.14      0.54        175.6
sf_3v6_125c              0.019     0.0014    0.010     67.9    70.6    52.3    2.87      0.48        181.7
fs_3v0_m40c              0.018     0.0031    0.013     69.9    70.3    52.9    3.16      0.59        176.2
fs_3v6_125c              0.017     0.0012    0.008     68.7    71.2    51.4    2.88      0.40        182.3
ff_3v3_27c, wcs R and C  0.016     0.0010    0.009     67.7    71.7    53.4    3.96      0.50        178.6
ss_3v3_27c, bcs R and C  1.032     0.0021    1.021     70.0    69.7    51.0    2.34      0.50        179.7
=======================  ========  ========  ========  ======  ======  ======  ========  ==========  ========

What the crossings found:

- The first crossing run, before the G clamps, found the dead state with every tail off after a supply ramp with +200 uA flowing (X 2.4 V above Y at fs_3v6_125c and sf_3v6_125c, and in the loop bench's start at ff_3v0_125c and fs_3v6_125c). The G clamps mend it (doc/failures.rst), and the locked corners keep the case as the rows startup_full_scale and startup_operating_point.
- The residual of 1.02 uA at ss_3v3_27c with bcs passives, Vy = 2.0 V, was solver error in the first point of one half sweep, not the circuit. With the convey bench of that time (doc/failures.rst; its negative half sweep still started at zero), the same case read 0.011 uA (one rerun of that deck); it has not been rerun with the present bench. The crossing table keeps the figure of the run.
- The upper tail loop is the thinnest margin, 49.0 deg at ff_3v0_125c and Ix = 0, against 45 deg.

200 mismatch samples
--------------------

``make mismatch200`` runs the offset and convey benches at tt_3v3_27c with 200 samples (seeds 1 to 200).
The figures below are from its run of 25 December 2026 (build/signoff/mismatch200, not committed), with the three drawn cells extracted and the input stage and bias block as schematics, the same netlists as ``make check``.
All 200 samples converged in both benches, after the convey bench's change recorded in doc/failures.rst (Solver error in the Iz operating point); the run before it lost sample 192 of the convey bench to one operating point that did not converge, and its offset figures were the same to the last digit printed.

=======================================  ========  ============================  =================
Figure (200 samples, tt_3v3_27c)         Limit     Run                           30 samples in CI
=======================================  ========  ============================  =================
Iz at Ix = 0, sigma                      0.6 uA    0.372 uA                      0.37 uA
Iz at Ix = 0, range                                -1.244 to +1.146 uA
Vx - Vy at Ix = 0, sigma (worst Vy)      3 mV      2.46 mV (Vy = 1.2 V)          2.43 mV
Vx - Vy at Ix = 0, range                           -6.20 to +8.02 mV
Residual, worst sample (stretch row)     1 uA      0.981 uA (sample 189)         0.88 uA
Residual, median and 95th percentile               0.18 uA and 0.56 uA
Gain error, worst sample (stretch row)   1 %       0.042 % (sample 89)           0.024 %
\|Iz + Ix\|, worst sample                          3.16 uA
Idle IB, range                                     54.5 to 78.0 uA (sigma 4.4)
=======================================  ========  ============================  =================

What the 200 samples show:

- Both sigma rows hold over 200 samples as over 30: 0.372 uA against 0.6 uA and 2.46 mV against 3 mV. The Vx figure keeps 18 % of its limit, the Iz figure 38 %.
- The residual stretch row holds in every sample, but only just: four samples of 200 read above 0.8 uA (0.81, 0.89, 0.92 and 0.98 uA), and the worst of 200 sits 2 % under the limit. The tail mismatch line of doc/error_budget.rst is the one with the least room.
- The largest \|Iz + Ix\| with mismatch reaches 3.16 uA, in sample 189, which also has the worst residual and the most negative Iz offset (-1.235 uA at Ix = 0). Its Iz + Ix grows evenly with \|Ix\|, to -3.13 uA at +196 uA and -3.08 uA at -200 uA: the tail mismatch that sets the offset scales as IB grows from 65 to 297 uA, by 2.5 times here, between the growth of the tails' gm (about 2.1 times) and of their current (4.5 times), as the gm-growth form of doc/error_budget.rst expects. The specification's function rows read \|Iz + Ix\| without mismatch (at most 0.137 uA over the corners), so no row is missed, but a column with this sample's mismatch would see 3 uA at full scale.
