.. Written by doc/datasheet.tcl from the model parameters of the run "make check". Changes belong in the script.

.. list-table:: Model parameters fitted at each corner to the extracted core, make check
   :header-rows: 1
   :widths: 16 28 8 12 12 12 12

   * - Parameter
     - Meaning
     - Unit
     - tt_3v3_27c
     - ss_3v0_m40c
     - ss_3v0_125c
     - ff_3v6_m40c
   * - VX_OFFSET
     - Vx - Vy at Ix = 0
     - mV
     - 0.5697
     - 0.575
     - 0.7223
     - 0.4377
   * - R_X
     - r_x
     - Ohm
     - 0.9046
     - 0.8448
     - 1.613
     - 0.6545
   * - IZ_OFFSET
     - Iz offset of the transfer fit
     - uA
     - -0.03438
     - -0.03475
     - -0.03182
     - -0.04676
   * - GAIN_ERROR
     - gain error of the transfer fit
     - \%
     - -0.008523
     - -0.005472
     - -0.03608
     - -0.004905
   * - RESIDUAL_P2
     - residual, Legendre P2 of Ix/200 uA
     - uA
     - -0.01881
     - -0.00638
     - -0.02028
     - -0.01446
   * - RESIDUAL_P3
     - residual, Legendre P3 of Ix/200 uA
     - uA
     - 0.007292
     - 0.008279
     - 0.05234
     - 0.003717
   * - RESIDUAL_P4
     - residual, Legendre P4 of Ix/200 uA
     - uA
     - 0.001245
     - 0.007177
     - 0.01722
     - 0.001429
   * - RESIDUAL_P5
     - residual, Legendre P5 of Ix/200 uA
     - uA
     - 0.0004569
     - 0.003444
     - 0.01743
     - 0.0003947
   * - F0
     - current gain, natural frequency
     - MHz
     - 45.09
     - 49.16
     - 36.06
     - 53.22
   * - Q
     - current gain, quality factor
     - 1
     - 0.5931
     - 0.624
     - 0.6319
     - 0.5461
   * - IQ_CODE0
     - quiescent current, code 0
     - uA
     - 150.2
     - 146.6
     - 149.4
     - 152.1
   * - IQ_CODE1
     - quiescent current, code 1
     - uA
     - 198.2
     - 192.7
     - 196.8
     - 200.9
   * - IQ_CODE2
     - quiescent current, code 2
     - uA
     - 246.2
     - 234.9
     - 244.2
     - 249.7
   * - IQ_CODE3
     - quiescent current, code 3
     - uA
     - 294.2
     - 270.5
     - 290.7
     - 298.4
