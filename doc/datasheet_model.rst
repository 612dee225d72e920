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
     - 0.5683
     - 0.5746
     - 0.7209
     - 0.4354
   * - R_X
     - r_x
     - Ohm
     - 0.9053
     - 0.845
     - 1.615
     - 0.6552
   * - IZ_OFFSET
     - Iz offset of the transfer fit
     - uA
     - -0.03417
     - -0.03474
     - -0.03148
     - -0.04661
   * - GAIN_ERROR
     - gain error of the transfer fit
     - \%
     - -0.008411
     - -0.005466
     - -0.03579
     - -0.004822
   * - RESIDUAL_P2
     - residual, Legendre P2 of Ix/200 uA
     - uA
     - -0.01839
     - -0.006383
     - -0.01974
     - -0.0141
   * - RESIDUAL_P3
     - residual, Legendre P3 of Ix/200 uA
     - uA
     - 0.0072
     - 0.008264
     - 0.052
     - 0.003634
   * - RESIDUAL_P4
     - residual, Legendre P4 of Ix/200 uA
     - uA
     - 0.001299
     - 0.007167
     - 0.0171
     - 0.001496
   * - RESIDUAL_P5
     - residual, Legendre P5 of Ix/200 uA
     - uA
     - 0.0004572
     - 0.003437
     - 0.01731
     - 0.0003931
   * - F0
     - current gain, natural frequency
     - MHz
     - 47.46
     - 51.73
     - 37.76
     - 56.38
   * - Q
     - current gain, quality factor
     - 1
     - 0.5669
     - 0.5965
     - 0.607
     - 0.5178
   * - IQ_CODE0
     - quiescent current, code 0
     - uA
     - 147.5
     - 144
     - 146.6
     - 149.2
   * - IQ_CODE1
     - quiescent current, code 1
     - uA
     - 195.3
     - 190
     - 194
     - 197.8
   * - IQ_CODE2
     - quiescent current, code 2
     - uA
     - 243.2
     - 232.3
     - 241.2
     - 246.5
   * - IQ_CODE3
     - quiescent current, code 3
     - uA
     - 291
     - 267.8
     - 287.7
     - 295.1
