Device table
============

Coltrac is built from the kit's 3.3 V transistors, sg13_hv_nmos and sg13_hv_pmos.
We size the conveyor from their threshold, gm/ID, saturation voltage and output conductance at the four signoff corners,
and the headroom that the circuit plan relies on has to hold at the slow cold corner.
All figures are schematic-level DC simulations of the kit's PSP 103.6 models in ngspice.
They include no layout parasitics and no mismatch.

We regenerate the note with ``make devices``.
It runs ``doc/devices.tcl`` on the decks in ``benches/devices``, keeps its runs under ``build/devices`` and rewrites this file,
so changes belong in the script and not here.

Set-up
------

- The models are the kit's high-voltage MOS corner library, one section per corner as listed below.
- The devices are the kit's subcircuits with ng = 1, so the junction areas are those the subcircuit computes.
- Table devices are 10 um wide, with \|VDS\| = 1 V and the bulk tied to the source.
- One DC run per corner sweeps \|VGS\| from 0 to 3.6 V in 2 mV steps.
  Each figure is read at its drain current by interpolating on log ID between the two nearest sweep points.
- Table points use \|VGS\| up to the corner's VDD only.
  An entry of n/a marks a current that the device does not reach there.
- Vt is the model's operating-point threshold (PSP ``vth``) at ID/W = 1 uA/um.
  It includes the drain-induced lowering at that bias.
- Vdsat is the model's operating-point saturation voltage (PSP ``vdss``), not VGS - Vt.
- gds is the model's output conductance, and the intrinsic gain is gm/gds.
- PMOS voltages are given as magnitudes.
- Where Vdsat exceeds 1 V the device is out of saturation at the table's \|VDS\|, which is why its gds is high and its gain low.

===========  ===========  =======  =====
corner       MOS section  VDD (V)  T (C)
===========  ===========  =======  =====
tt_3v3_27c   mos_tt       3.3      27
ss_3v0_m40c  mos_ss       3.0      -40
ss_3v0_125c  mos_ss       3.0      125
ff_3v6_m40c  mos_ff       3.6      -40
===========  ===========  =======  =====

Threshold voltage
-----------------

Vt in V at ID/W = 1 uA/um and \|VDS\| = 1 V.

======  ======  ==========  ===========  ===========  ===========
device  L (um)  tt_3v3_27c  ss_3v0_m40c  ss_3v0_125c  ff_3v6_m40c
======  ======  ==========  ===========  ===========  ===========
NMOS    0.45    0.618       0.714        0.632        0.575
NMOS    1       0.614       0.696        0.587        0.603
NMOS    2       0.586       0.672        0.550        0.581
NMOS    4       0.570       0.658        0.531        0.567
PMOS    0.4     0.607       0.719        0.586        0.584
PMOS    1       0.671       0.781        0.619        0.674
PMOS    2       0.685       0.796        0.626        0.692
PMOS    4       0.691       0.803        0.630        0.700
======  ======  ==========  ===========  ===========  ===========

Transconductance efficiency
---------------------------

gm/ID in 1/V against ID/W in uA/um, at \|VDS\| = 1 V.

gm/ID at tt_3v3_27c
~~~~~~~~~~~~~~~~~~~

======  ======  ====  ====  ====  ====  ===  ===
device  L (um)  0.1   0.3   1     3     10   30
======  ======  ====  ====  ====  ====  ===  ===
NMOS    0.45    25.9  22.4  16.8  11.7  7.3  4.3
NMOS    1       22.7  17.4  11.7  7.7   4.7  2.7
NMOS    2       18.6  13.3  8.6   5.6   3.3  1.9
NMOS    4       14.8  10.2  6.4   4.1   2.4  1.2
PMOS    0.4     20.4  15.7  10.6  6.9   4.0  2.1
PMOS    1       16.3  11.5  7.1   4.3   2.3  1.1
PMOS    2       13.0  8.7   5.1   3.0   1.5  0.4
PMOS    4       10.0  6.3   3.6   2.0   0.8  n/a
======  ======  ====  ====  ====  ====  ===  ===

gm/ID at ss_3v0_m40c
~~~~~~~~~~~~~~~~~~~~

======  ======  ====  ====  ====  ====  ===  ===
device  L (um)  0.1   0.3   1     3     10   30
======  ======  ====  ====  ====  ====  ===  ===
NMOS    0.45    32.1  26.6  19.2  13.1  8.1  4.7
NMOS    1       26.9  19.6  12.8  8.4   5.2  3.1
NMOS    2       21.2  14.7  9.4   6.1   3.7  2.2
NMOS    4       16.4  11.1  7.0   4.5   2.7  1.5
PMOS    0.4     23.9  17.6  11.5  7.3   4.2  2.2
PMOS    1       19.2  13.2  8.0   4.8   2.6  1.2
PMOS    2       15.1  9.9   5.8   3.3   1.7  0.5
PMOS    4       11.5  7.2   4.1   2.3   1.0  n/a
======  ======  ====  ====  ====  ====  ===  ===

gm/ID at ss_3v0_125c
~~~~~~~~~~~~~~~~~~~~

======  ======  ====  ====  ====  ===  ===  ===
device  L (um)  0.1   0.3   1     3    10   30
======  ======  ====  ====  ====  ===  ===  ===
NMOS    0.45    19.4  17.2  13.3  9.4  5.8  3.4
NMOS    1       17.3  13.7  9.4   6.2  3.7  2.0
NMOS    2       14.6  10.7  7.0   4.5  2.6  1.3
NMOS    4       11.9  8.3   5.2   3.2  1.8  0.6
PMOS    0.4     15.8  12.7  8.9   5.8  3.3  1.7
PMOS    1       12.6  9.2   5.8   3.5  1.9  0.7
PMOS    2       10.2  6.9   4.1   2.4  1.2  n/a
PMOS    4       7.9   5.1   2.9   1.7  0.5  n/a
======  ======  ====  ====  ====  ===  ===  ===

gm/ID at ff_3v6_m40c
~~~~~~~~~~~~~~~~~~~~

======  ======  ====  ====  ====  ====  ===  ===
device  L (um)  0.1   0.3   1     3     10   30
======  ======  ====  ====  ====  ====  ===  ===
NMOS    0.45    32.4  27.2  19.8  13.7  8.6  5.1
NMOS    1       27.8  20.4  13.4  8.9   5.5  3.4
NMOS    2       22.0  15.3  9.9   6.5   4.0  2.4
NMOS    4       17.1  11.6  7.4   4.8   2.9  1.7
PMOS    0.4     24.7  18.3  12.0  7.7   4.5  2.5
PMOS    1       19.9  13.7  8.4   5.1   2.7  1.4
PMOS    2       15.8  10.3  6.0   3.5   1.8  0.6
PMOS    4       12.0  7.5   4.2   2.4   1.1  n/a
======  ======  ====  ====  ====  ====  ===  ===

Saturation voltage and output conductance
-----------------------------------------

At ID/W = 1 and 10 uA/um and \|VDS\| = 1 V.
\|VGS\| and Vdsat are in V, gds is in uS and the gain is gm/gds.

Vdsat and gds at tt_3v3_27c
~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  =======  ======  ======  ======  ========  ======  =======
device  L (um)  VGS 1  Vdsat 1  gds 1   gain 1  VGS 10  Vdsat 10  gds 10  gain 10
======  ======  =====  =======  ======  ======  ======  ========  ======  =======
NMOS    0.45    0.670  0.135    3.69    46      0.879   0.236     17.9    41
NMOS    1       0.740  0.160    1.04    112     1.059   0.341     5.64    83
NMOS    2       0.791  0.200    0.443   194     1.232   0.467     2.65    125
NMOS    4       0.875  0.257    0.193   334     1.477   0.637     1.68    142
PMOS    0.4     0.728  0.159    0.758   140     1.088   0.348     5.33    75
PMOS    1       0.889  0.203    0.115   621     1.471   0.528     2.64    88
PMOS    2       1.023  0.266    0.0598  855     1.875   0.764     4.6     33
PMOS    4       1.197  0.360    0.0442  818     2.503   1.149     33.6    2
======  ======  =====  =======  ======  ======  ======  ========  ======  =======

Vdsat and gds at ss_3v0_m40c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  =======  ======  ======  ======  ========  ======  =======
device  L (um)  VGS 1  Vdsat 1  gds 1   gain 1  VGS 10  Vdsat 10  gds 10  gain 10
======  ======  =====  =======  ======  ======  ======  ========  ======  =======
NMOS    0.45    0.775  0.114    4.23    45      0.962   0.211     19.5    41
NMOS    1       0.826  0.141    1.18    109     1.116   0.313     5.8     89
NMOS    2       0.876  0.181    0.494   190     1.276   0.431     2.55    146
NMOS    4       0.956  0.237    0.211   332     1.497   0.586     1.14    238
PMOS    0.4     0.850  0.140    0.807   142     1.188   0.327     5.22    81
PMOS    1       0.987  0.177    0.119   674     1.512   0.476     2.11    121
PMOS    2       1.106  0.233    0.0595  968     1.871   0.684     2.78    61
PMOS    4       1.262  0.318    0.0427  949     2.413   1.016     19.3    5
======  ======  =====  =======  ======  ======  ======  ========  ======  =======

Vdsat and gds at ss_3v0_125c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  =======  ======  ======  ======  ========  ======  =======
device  L (um)  VGS 1  Vdsat 1  gds 1   gain 1  VGS 10  Vdsat 10  gds 10  gain 10
======  ======  =====  =======  ======  ======  ======  ========  ======  =======
NMOS    0.45    0.678  0.170    2.92    45      0.939   0.288     15.1    39
NMOS    1       0.720  0.197    0.838   113     1.118   0.410     5.53    66
NMOS    2       0.778  0.242    0.361   194     1.332   0.562     3.25    79
NMOS    4       0.881  0.306    0.161   324     1.652   0.776     4.5     39
PMOS    0.4     0.700  0.192    0.666   133     1.126   0.399     5.87    57
PMOS    1       0.866  0.248    0.111   523     1.584   0.631     4.47    42
PMOS    2       1.028  0.323    0.0613  673     2.087   0.921     12.4    9
PMOS    4       1.240  0.434    0.0478  613     2.984   1.462     57.6    1
======  ======  =====  =======  ======  ======  ======  ========  ======  =======

Vdsat and gds at ff_3v6_m40c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  =======  ======  ======  ======  ========  ======  =======
device  L (um)  VGS 1  Vdsat 1  gds 1   gain 1  VGS 10  Vdsat 10  gds 10  gain 10
======  ======  =====  =======  ======  ======  ======  ========  ======  =======
NMOS    0.45    0.633  0.113    4.36    46      0.811   0.205     20.5    42
NMOS    1       0.727  0.138    1.22    110     1.002   0.303     6.01    91
NMOS    2       0.775  0.176    0.513   192     1.154   0.415     2.63    151
NMOS    4       0.850  0.229    0.22    337     1.359   0.561     1.15    252
PMOS    0.4     0.708  0.138    0.836   144     1.028   0.315     5.11    88
PMOS    1       0.871  0.173    0.121   696     1.368   0.460     1.92    142
PMOS    2       0.989  0.227    0.0594  1016    1.713   0.662     2.33    77
PMOS    4       1.138  0.309    0.0423  1005    2.224   0.980     15      7
======  ======  =====  =======  ======  ======  ======  ========  ======  =======

Headroom
--------

The checks below take the plan's bias points at ss_3v0_m40c unless a line says otherwise.
The tails are sized from the 10 um wide L = 2 um devices at \|VDS\| = 0.3 V.
We read the ID/W at which Vdsat reaches 0.25 V, scale the width to 300 uA,
and confirm with a second run of the device at the rounded-up width in fingers of at most 10 um.

- NMOS tail, L = 2 um, 300 uA. Vdsat reaches 0.25 V at ID/W = 2.37 uA/um, where gm/ID = 6.6 /V, so W >= 126 um. A W = 127 um device in 13 fingers gives Vdsat = 0.250 V at \|VGS\| = 0.992 V (\|VGS\| - \|Vt\| = 0.318 V) and gm/ID = 6.6 /V. **pass**
- PMOS tail, L = 2 um, 300 uA. Vdsat reaches 0.25 V at ID/W = 1.17 uA/um, where gm/ID = 5.2 /V, so W >= 257 um. A W = 257 um device in 26 fingers gives Vdsat = 0.250 V at \|VGS\| = 1.137 V (\|VGS\| - \|Vt\| = 0.341 V) and gm/ID = 5.2 /V. **pass**
- Body effect on an NMOS pair device, W/L = 20/1, 4 uA. Vt is 0.695 V at VSB = 0 and 0.773 V at VSB = 0.3 V, a rise of 78 mV.
- Body effect on a PMOS pair device, W/L = 20/1, 4 uA. \|Vt\| is 0.778 V at VBS = 0 and 0.907 V at VBS = 0.3 V, a rise of 129 mV.
- Input pair at Vy = 1.2 V. The NMOS pair device (W/L = 20/1, body at 0 V, VDS = 1 V) needs VGS = 0.830 V at 4 uA, so the tail node sits at 0.370 V against the 0.15 V the tail needs. **pass**
- CMOS pair with bodies at the joined sources. VGS_n + VSG_p = 1.997 V at 22 uA (plan 1.95 V) with the NMOS gate at 2.25 V, against 2.05 V offered at a 0.75 V shift. The whole 0.75 to 1.00 V window suffices. **pass**
- CMOS pair with the NMOS body at ground and the PMOS body at the joined sources. VGS_n + VSG_p = 2.252 V at 22 uA (plan 1.95 V) with the NMOS gate at 2.25 V, against 2.05 V offered at a 0.75 V shift. Only shifts from about 0.99 V suffice. **fail**
- CMOS pair with the NMOS body at ground and the PMOS body at VDD. VGS_n + VSG_p = 2.971 V at 22 uA (plan 1.95 V) with the NMOS gate at 2.25 V, against 2.05 V offered at a 0.75 V shift. It needs a shift of about 1.59 V, extrapolated from the ends of the window. **fail**

CMOS pair at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The pair is an NMOS and a PMOS, each W/L = 10/1, in series from VDD to ground with their sources joined.
The NMOS gate sits at G = 1.5 V plus the shift, and the PMOS gate is swept down until the pair carries 22 uA.
The gate difference on offer is (1.5 V + shift) - 0.2 V, and the margin is what is left of it after VGS_n + VSG_p.
The bodies sit at the joined sources (sources), with the NMOS body at ground and the PMOS body at the sources (mixed),
or with the NMOS body at ground and the PMOS body at VDD (rails).
Unless the NMOS sits in an isolated p-well, its body is at ground, so the mixed case is the one to design for.

===========  =======  =========  =========  =========  =======  ===========  ==========
corner       bodies   shift (V)  VGS_n (V)  VSG_p (V)  sum (V)  offered (V)  margin (V)
===========  =======  =========  =========  =========  =======  ===========  ==========
tt_3v3_27c   sources  0.75       0.811      1.020      1.831    2.05         0.219
tt_3v3_27c   sources  1.00       0.813      1.020      1.833    2.30         0.467
tt_3v3_27c   mixed    0.75       1.081      1.020      2.101    2.05         -0.051
tt_3v3_27c   mixed    1.00       1.123      1.020      2.143    2.30         0.157
tt_3v3_27c   rails    0.75       1.081      1.802      2.884    2.05         -0.834
tt_3v3_27c   rails    1.00       1.123      1.738      2.861    2.30         -0.561
ss_3v0_m40c  sources  0.75       0.892      1.105      1.997    2.05         0.053
ss_3v0_m40c  sources  1.00       0.894      1.105      1.999    2.30         0.301
ss_3v0_m40c  mixed    0.75       1.146      1.105      2.252    2.05         -0.202
ss_3v0_m40c  mixed    1.00       1.189      1.105      2.294    2.30         0.006
ss_3v0_m40c  rails    0.75       1.146      1.825      2.971    2.05         -0.921
ss_3v0_m40c  rails    1.00       1.189      1.757      2.946    2.30         -0.646
ss_3v0_125c  sources  0.75       0.812      1.028      1.840    2.05         0.210
ss_3v0_125c  sources  1.00       0.814      1.028      1.842    2.30         0.458
ss_3v0_125c  mixed    0.75       1.105      1.029      2.134    2.05         -0.084
ss_3v0_125c  mixed    1.00       1.150      1.028      2.179    2.30         0.121
ss_3v0_125c  rails    0.75       1.105      1.773      2.879    2.05         -0.829
ss_3v0_125c  rails    1.00       1.150      1.704      2.854    2.30         -0.554
ff_3v6_m40c  sources  0.75       0.785      0.983      1.768    2.05         0.282
ff_3v6_m40c  sources  1.00       0.787      0.983      1.770    2.30         0.530
ff_3v6_m40c  mixed    0.75       1.043      0.983      2.026    2.05         0.024
ff_3v6_m40c  mixed    1.00       1.082      0.983      2.065    2.30         0.235
ff_3v6_m40c  rails    0.75       1.043      1.802      2.845    2.05         -0.795
ff_3v6_m40c  rails    1.00       1.082      1.741      2.823    2.30         -0.523
===========  =======  =========  =========  =========  =======  ===========  ==========

The window check per corner gives the least shift that lets the pair conduct where the window falls short.
A least shift above 1.0 V is extrapolated from the ends of the window.

===========  =======  ===============  ======
corner       bodies   least shift (V)  window
===========  =======  ===============  ======
tt_3v3_27c   sources  in window        pass
tt_3v3_27c   mixed    0.81             fail
tt_3v3_27c   rails    1.51             fail
ss_3v0_m40c  sources  in window        pass
ss_3v0_m40c  mixed    0.99             fail
ss_3v0_m40c  rails    1.59             fail
ss_3v0_125c  sources  in window        pass
ss_3v0_125c  mixed    0.85             fail
ss_3v0_125c  rails    1.50             fail
ff_3v6_m40c  sources  in window        pass
ff_3v6_m40c  mixed    in window        pass
ff_3v6_m40c  rails    1.48             fail
===========  =======  ===============  ======

Limits
------

- The figures come from the kit's models at schematic level and carry neither layout parasitics nor mismatch.
- Vdsat is the model's own figure. In weak and moderate inversion it sits well below VGS - Vt.
- The tail widths assume the drain sits 0.3 V from the rail. They are a starting point for the bias design, not a final size.
- The plan gives no size for a PMOS pair device, so its body effect is taken on a 20/1 device like the NMOS.
