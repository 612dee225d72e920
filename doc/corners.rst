Crossings and long mismatch runs
================================

Beside the four locked corners, we ran the shortest benches of the whole circuit once at the crossings that the specification's ranges allow, and the offset and convey benches with 200 fixed-seed mismatch samples.
Neither run is part of CI.
Both use the same netlists as ``make check``: the three drawn cells extracted (capacitance only), the input stage and bias block as schematics with estimated wire loads.

Crossings
---------

``make crossings`` runs crossings/coltrac_crossings.toml: the convey bench at Vy = 1.2 and 2.0 V, the loop bench at Ix = -200, 0 and +200 uA and both Vy, the startup bench at Ix = -200, 0 and +200 uA, and the idle bench, against the specification's limits.
The passives corners pair the resistors and capacitors of one extreme with transistors of the other.

The table gives the worst figure of each row at each crossing, from the run after the G clamps went in.

=======================  ========  ========  ========  ======  ======  ======  ========  ========  ========
Crossing                 |Iz+Ix|   Gain err  Residual  Y-X PM  Low PM  Up PM   Start-up  End Vx-Vy Rail
                         (uA)      (%)       (uA)      (deg)   (deg)   (deg)   (us)      (mV)      (uA)
=======================  ========  ========  ========  ======  ======  ======  ========  ========  ========
ss_3v6_125c              0.020     0.0016    0.010     67.0    72.1    54.3    3.64      0.43      180.4
ff_3v0_125c              0.034     0.0039    0.018     68.5    69.1    49.0    1.95      0.63      181.3
sf_3v0_m40c              0.025     0.0023    0.013     69.9    69.8    53.7    3.14      0.54      175.6
sf_3v6_125c              0.019     0.0014    0.010     67.9    70.6    52.3    2.87      0.48      181.7
fs_3v0_m40c              0.018     0.0031    0.013     69.9    70.3    52.9    3.16      0.59      176.2
fs_3v6_125c              0.017     0.0012    0.008     68.7    71.2    51.4    2.88      0.40      182.3
ff_3v3_27c, wcs R and C  0.016     0.0010    0.009     67.7    71.7    53.4    3.96      0.50      178.6
ss_3v3_27c, bcs R and C  1.032     0.0021    1.021     70.0    69.7    51.0    2.34      0.50      179.7
=======================  ========  ========  ========  ======  ======  ======  ========  ========  ========

What the crossings found:

- The first crossing run, before the G clamps, found the dead state with every tail off after a supply ramp with +200 uA flowing (X 2.4 V above Y at fs_3v6_125c and sf_3v6_125c, and in the loop bench's start at ff_3v0_125c and fs_3v6_125c). The G clamps mend it (doc/failures.rst), and the locked corners keep the case as the rows startup_full_scale and startup_operating_point.
- The residual of 1.02 uA at ss_3v3_27c with bcs passives, Vy = 2.0 V, was solver error in the first point of one half sweep, not the circuit. With the convey bench as it now stands (doc/failures.rst), the same case reads 0.011 uA (one rerun of that deck). The crossing table keeps the figure of the run.
- The upper tail loop is the thinnest margin, 49.0 deg at ff_3v0_125c and Ix = 0, against 45 deg.

200 mismatch samples
--------------------

``make mismatch200`` runs the offset and convey benches at tt_3v3_27c with 200 samples.
