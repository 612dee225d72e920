Error budget
============

The transfer error of Coltrac comes from four places: the ratio of the two tail mirrors, channel-length modulation left over after the compensation amplifiers, the finite gain and offset of those amplifiers, and r_x into the column's own resistance.
We split the specification's limits among them before sizing, and each sigma row is designed to its limit divided by 1.21 (0.50 uA and 2.5 mV), so that a fixed 30-sample estimate passes with 95% odds.

Budget
------

=========================================  ===============  ================  ====================  ===================
Source                                     Gain error (1%)  Residual (1 uA)   Iz sigma (0.50 uA)    Vx sigma (2.5 mV)
=========================================  ===============  ================  ====================  ===================
Tail mirror mismatch                       0.2 %            0.4 uA sigma      0.45 uA
Channel-length modulation after the loops  0.05 %           0.1 uA
Compensation loops (gain, offset)          0.05 %           0.1 uA            0.2 uA
r_x into a 100 kOhm column                 0.01 %
Input stage pairs                                                                                   2.5 mV
Reserve                                    0.69 %           0.4 uA
=========================================  ===============  ================  ====================  ===================

Tail mismatch
-------------

At Ix = 0 the Iz offset is the ratio error of the two mirrors times the tail current,
Iz = IB (delta15 - delta17), where delta15 is the ratio error of M15 against M16 and delta17 that of M17 against M18.
With three units against one, the ratio error of a unit of area WL is

.. math::

   \sigma_\delta = \sqrt{1 + 1/3}\,\sqrt{\left(\frac{g_m}{I_D}\,\frac{A_{Vt}}{\sqrt{WL}}\right)^2 + \left(\frac{A_\beta}{\sqrt{WL}}\right)^2}

The kit's mismatch library gives A_Vt = 7 mV um and A_beta = 0.5 % um for sg13_hv_nmos, and 4.5 mV um and 0.4 % um for sg13_hv_pmos.
The NMOS unit (48u/4u, gm/ID about 9 at IB/3) gives sigma_delta = 0.52 %, the PMOS unit (128u/4u) 0.21 %, so the Iz sigma at IB = 66 uA is 0.37 uA.

The mismatch does not stay put as Ix moves.
Both tails grow with \|Ix\|, so the error is even in Ix and shows as residual rather than gain error.
Written from the growth of the tail's transconductance and current, the residual sigma is

.. math::

   \sigma_{res} \approx 0.61\,\sqrt{2}\,\bigl(g_{m15}(I_B(200)) - g_{m15}(I_B(0))\bigr)\,\sigma_{\Delta Vt}
   \;\oplus\; 0.67\,\bigl(I_B(200) - I_B(0)\bigr)\,\sqrt{2}\,\sigma_\beta

where 0.61 and 0.67 are the share of an even error that the least-squares line leaves as its largest residual, and the square root of 2 takes both ends of the sweep.
At tt_3v3_27c, IB grows from 66 to 231 uA (convey bench), and gm15 from about 0.59 to 1.27 mS as read from the device table's gm/ID.
With sigma_DeltaVt = 0.58 mV and sigma_beta = 0.042 % for the NMOS ratio, the NMOS term is 0.35 uA and the PMOS term 0.13 uA, so sigma_res is about 0.37 uA against the 0.4 uA target.
The bound on IB(±200 uA) is what holds this term, which is why a steeper bias law costs residual on real parts.

Channel-length modulation and the loops
---------------------------------------

The amplifiers hold D16 at L and D18 at U, so the drain voltages of each mirror pair differ only by the amplifier's input offset.
A 5 mV offset against gds15 of about 1 uS at full scale gives 5 nA, far inside the 0.1 uA line.
Without mismatch the residual reads 0.006 to 0.06 uA and the gain error 0.0003 to 0.009 % over the corners, which is what the last two lines allow.

r_x
---

r_x is at most 1.4 Ohm (ss_3v0_125c), so a 100 kOhm column loses 0.0014 % of its current.

Vx sigma
--------

Every pair in the signal path counts: M1/M2 (8u/8u, 1.24 mV), the PMOS loads M3/M4 (8u/4u, 1.12 mV referred to the input), and the mirrors M6/M7 and M8/M9 with about 0.5 and 0.6 mV.
Together they give about 1.9 to 2.2 mV.
The cascode boost adds the mismatch of its two 8 uA copies, which enters G against the 54 uS of the outer path.
Copied from VBN and VBP in weak inversion it added about 2.4 mV (3.24 mV in all, 30 samples).
Copied from one local 2 uA reference at L = 16 um, each copy matches to about 0.3 %, or about 0.9 mV at the input.

Check against the runs
----------------------

The figures are from the clean-clone ``make check``, with the three drawn cells extracted, at tt_3v3_27c unless the line says otherwise.

==========================================  =============  ===============================
Figure                                      Budget         Run
==========================================  =============  ===============================
Iz sigma, 30 samples                        0.50 uA        0.33 uA
Vx - Vy sigma, 30 samples                   2.5 mV         2.44 mV
Residual, worst of 30 samples               1 uA (row)     0.69 uA (stretch figure)
Gain error, worst of 30 samples             1 % (row)      0.018 %
Residual without mismatch, all corners      0.2 uA         0.096 uA (ss_3v0_125c, Vy = 1.2 V)
Gain error without mismatch, all corners    0.1 %          0.033 % (ss_3v0_125c, Vy = 1.2 V)
Iz sigma, 200 samples                       0.50 uA        0.372 uA (make mismatch200)
Vx - Vy sigma, 200 samples                  2.5 mV         2.46 mV (make mismatch200)
Residual, worst of 200 samples              1 uA (row)     0.981 uA (make mismatch200)
Residual, median of 200 samples             0.4 uA sigma   0.18 uA (make mismatch200)
Gain error, worst of 200 samples            1 % (row)      0.042 % (make mismatch200)
==========================================  =============  ===============================

The Iz sigma sits inside its line, and the Vx sigma uses all of its 2.5 mV, now that the cascode boost's two copies add their share.
The worst residual over 30 samples, 0.69 uA (0.88 uA in the run before the column's own bias diodes), is above the 0.4 uA sigma target's usual reach and shows that the tail mismatch line is the one with the least room.
The lines for channel-length modulation and the loops hold with room to spare: without mismatch the residual and gain error stay at a tenth of their lines or less.
The 200-sample lines come from ``make mismatch200`` at tt_3v3_27c with the same netlists (doc/corners.rst names the run).
They confirm both sigma lines, and they put the worst residual at 0.98 uA: the tail mismatch line holds, at the limit, in every one of 200 samples, with a median of 0.18 uA and a 95th percentile of 0.56 uA.

The boost leaf adds one line that the budget did not have. Its static current, at most 0.45 uA in its output straps over the convey sweep at the signoff corners (``make check`` with the keep-alive devices), enters Iz + Ix through the difference of its two copies, which there is tens of nA and comes out of the residual reserve. With fast transistors at 125 C the straps carry up to 1.7 uA at the ends of the range, and \|Iz + Ix\| reaches 0.42 uA with a gain error of 0.096 % and a residual of 0.15 uA (``make convey-crossings``, doc/corners.rst), still inside the reserve. The mismatch runs above were made before the boost and the new input stage. The 30-sample rows of ``make check`` on this tree read an Iz sigma of 0.33 uA and a Vx sigma of 2.44 mV.
