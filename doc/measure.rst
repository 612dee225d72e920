Measurements
============

Every bench ends with a Tcl step that reads the ngspice raw file and reduces it to the figures that the limits judge. The reader is ``measure/rawfile.tcl`` (namespace ``raw``) and the figures come from ``measure/measure.tcl`` (namespace ``measure``). Both are sourced with ``source`` and hold no state.

Raw files
---------

``raw::read PATH`` returns one dict per plot in the file, with the keys ``title``, ``plotname``, ``flags``, ``names``, ``points`` and ``data``. The names are kept as ngspice writes them (``frequency``, ``v(x)``, ``i(vtian)``), and ``data`` maps each name to a list. A real plot gives numbers and a complex plot gives ``{re im}`` pairs, the scale included. ``raw::vector PLOT NAME`` looks a vector up without regard to case, and ``raw::real_part`` turns a complex scale back into numbers.

We read ASCII and binary files, real and complex, with any number of plots (two ``ac`` runs written by one ``write``, or by ``write`` twice under ``set appendwrite``). Binary data is little-endian doubles, with complex values as pairs.

The reader stops with an error, never a partial result, on any of these:

- a missing or empty file
- a header line it does not know, or a header that never reaches ``Values:`` or ``Binary:``
- a variable count that does not match the list of variables
- fewer or more values than ``No. Points`` declares, or a point index out of sequence
- a value that is not a finite number, or a complex value without its imaginary part

Figures
-------

Every routine works on plain lists and stops with an error on empty lists, lists of unequal length and non-numeric values.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Routine
     - Definition
   * - ``linefit xs ys``
     - Least-squares line, returned as ``{slope intercept}``.
   * - ``transfer xs ys``
     - For Iz against Ix. ``slope`` and ``intercept`` of the least-squares line, ``gain_error_pct`` = 100 \|slope + 1\|, ``residual`` = largest \|Iz - fit\|, ``error`` = largest \|Iz + Ix\|.
   * - ``slope_at xs ys x0 halfwidth``
     - Least-squares slope of the points with \|x - x0\| <= halfwidth. We use it for r_x as dVx/dIx at Ix = 0. At least three points must fall in the window.
   * - ``first_drop_hz freqs mags ?refdb? ?dropdb?``
     - The first frequency, scanning up from the lowest one, where 20 log10 \|H\| falls to refdb - dropdb. The reference defaults to the level at the lowest frequency and the drop to 3 dB. The crossing is interpolated linearly in log f and dB. A mid-band dip therefore sets the bandwidth even when the response recovers above it.
   * - ``worst_abs values``
     - Largest magnitude, whatever its sign or place in the list.
   * - ``largest_deviation values references``
     - Largest \|value - reference\| over pairs.
   * - ``magnitude values``
     - \|z\| of each complex pair.
   * - ``tian_loop_gain v1 i1 v2 i2``
     - Loop gain T at each frequency from the two runs of the probe below.
   * - ``phase_margin freqs T``
     - ``dc_gain_db`` is \|T\| at the lowest frequency. ``crossover_hz`` is the first frequency, scanning up, where \|T\| falls to 1, interpolated in log f and dB. ``pm_deg`` is 180 degrees plus the phase of T there, with the phase unwrapped from the lowest frequency.
   * - ``thd_pct times values f0 nharm``
     - THD in percent of the fundamental. We take the last whole number of periods in the record (at least two), resample them uniformly by linear interpolation with at least 64 points a period, remove the mean and evaluate the DFT at f0 to nharm times f0.
   * - ``settle_time times values final tolerance t0``
     - Time after t0 at which the signal last enters the band final (1 +- tolerance) and stays in it to the end of the record, interpolated on the band edge. When final is 0 the band is +-tolerance in absolute terms. The result is 0 when the signal never leaves the band after t0, and an error when it is outside at the end.

Frequencies are sorted before a scan, so the order of a sweep never changes a crossing. ``phase_margin`` stops with an error when \|T\| starts at or below 1, never falls to 1 within the sweep, or has a negative real part at the lowest frequency. The last case is positive feedback or a probe placed backwards.

Loop gain
---------

Every loop is broken at one node by Tian's double injection. The driver side of the break is node A and the load side is node B.

.. code-block:: spice

   * Tian probe across a loop break: driver side node A, load side node B
   .param tian_v=1 tian_i=0
   Vtian A B dc 0 ac {tian_v}
   Itian 0 A dc 0 ac {tian_i}

The bench runs ``ac`` twice in one deck. Run 1 is the voltage injection (``tian_v=1``, ``tian_i=0``) and run 2 the current injection (``alterparam tian_v=0``, ``alterparam tian_i=1``, ``reset``). Both plots go into one raw file with ``write FILE ac1.all ac2.all``. In each run v is ``v(A)`` and i is ``i(vtian)``, the current from A through the source to B. Then

.. math::

   X = 2 (i_1 v_2 - v_1 i_2) + v_1 + i_2, \qquad T = \frac{X}{1 - X} = \frac{-1}{1 - 1/X}

which is F. Wiedmann's form of the result in M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.

Note that the current must enter the node where v is taken, on the positive terminal of ``Vtian``. With the shunt source on B and v taken at B the same formula gives a wrong result. Written with the admittance matrix of the rest of the circuit seen from A and B, T = (y12 + y21) / (y11 + y22). So 1 + T vanishes exactly at the natural frequencies of the closed loop, T does not depend on the loading at the break, and swapping A and B together with the probe gives the same T. A stable negative-feedback loop has T real and positive at low frequency, and a textbook loop A0 / ((1 + s/p1)(1 + s/p2)) reads its textbook margin.

A plain break, a series source alone with T = -v(A)/v(B) from run 1, is only right when the load side impedance is far above the driver side. At a high-resistance amplifier output loaded by mirror gates it is not, so we never use it.

Tests
-----

``tclsh tests/run.tcl``, from the top of the tree, runs the tests with tcltest. It prints tcltest's summary and then ``N passed, N failed`` as its last line, and it exits non-zero when a test fails. The two decks in ``tests/cases`` run in ``ngspice -b -n`` in a scratch folder outside the tree, and the garbled raw files are kept there as text.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Known answer
   * - transfer
     - A DC sweep from behavioural sources, Iz = -0.9934 Ix + 0.37 uA + 20 A⁻¹ Ix² over ±200 uA, written as ASCII and binary. Slope, intercept, gain error, residual and error match the closed form within 1e-6.
   * - raw
     - Two complex plots from one binary file, lookup by name, and errors on a missing, empty, header-cut, non-numeric, short, long, complex-cut and truncated binary file.
   * - slope
     - A parabola, where a symmetric window gives the exact derivative at 0 and at 50 uA.
   * - drop
     - A -12.6 dB notch at 2 MHz ahead of a 50 MHz pole. The result is the notch's lower crossing, in either order of the sweep.
   * - worst
     - Unequal values in both orders and signs.
   * - loop
     - A two-stage loop in ngspice with A0 = 1000, a 2 MOhm driver and 30 pF at the break. The Tian probe reads the closed-form margin of 60.9 degrees within 1 degree. The plain break reads a margin more than 10 degrees away, which the test asserts as a wrong answer.
   * - thd
     - 0.5 % second and 1 % third harmonic on an uneven time grid give sqrt(1.25) % within 2 %. A pure sine reads below 0.01 %.
   * - settle
     - Exponentials settle at tau ln 100 rising and falling. A signal that leaves the band and returns settles at its last entry.
   * - input
     - Every routine rejects empty lists and lists of unequal length.
   * - post
     - Each bench's post step runs on a raw file from a synthetic deck with the bench's file and vector names. Convey reads Iz = -0.99 Ix + 0.5 uA (1 % gain error, 2.5 uA error), r_x = 2 Ohm and IB = 65 uA + 1.2 \|Ix\|. Ac reads a one-pole 10 MHz current gain (0.707 at 10 MHz, 0.0995 at 1 MHz). Loop reads 60.9 degrees at all three probes. Startup and step pick the slower of two exponentials in either order. Thd reads 1 % third harmonic. Tailstep reads a 20 % spike and a damped cosine with 38.7 % overshoot and 14.2 % undershoot. Every post step fails on an empty and on a garbled raw file.

Rule check of the drawn cells
-----------------------------

Beside signoff's DRC, ``make rules`` measures two of the kit's rules on the drawn cells with a runset of our own (``rules/coltrac_rules.drc``, run by KLayout from ``layout/rules.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Rule as measured
   * - ``lu_b``
     - Parts of N+ areas outside an n-well (Activ without pSD, outside NWell) that lie more than 20 um from a substrate tie (Activ with pSD outside NWell, off the gate). The tie area grows in twenty 1 um octagonal steps.
   * - ``wide_space``
     - Edge pairs closer than the wide-line space beside metal wider than the rule's width, over a parallel run above the rule's length: Metal1 wider than 0.3 um needs 0.22 um over 1 um; Metal2 to Metal5 wider than 0.39 um need 0.24 um over 1 um; Metal1 to Metal5 wider than 10 um need 0.6 um over 10 um; TopMetal2 wider than 5 um needs 5 um over 50 um.

Each cell prints both counts, and any count above zero fails. A missing, empty or unreadable layout, a KLayout failure or a report without both sections is an error.
The tests (group rules) write small layouts with a known answer, each rule kept and broken, through ``gds::write_boxes`` in ``layout/gds_layers.tcl``.

``make layout-plots`` draws the pictures in doc/plots: Magic flattens each cell, and ``layout/layout_picture.tcl`` fills its main layers into a PPM that ImageMagick turns into a PNG.
