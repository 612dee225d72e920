.. Written by scripts/datasheet.tcl from the model parameters of the run "make check". Changes belong in the script.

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
     - 0.4156
     - 0.4821
     - 0.4646
     - 0.342
   * - R_X
     - r_x
     - Ohm
     - 0.8963
     - 0.8383
     - 1.533
     - 0.6503
   * - IZ_OFFSET
     - Iz offset of the transfer fit
     - uA
     - -0.005685
     - -0.004982
     - -0.004251
     - -0.005566
   * - GAIN_ERROR
     - gain error of the transfer fit
     - \%
     - -0.001088
     - -0.004121
     - -0.01715
     - -0.0004611
   * - RESIDUAL_P2
     - residual, Legendre P2 of Ix/200 uA
     - uA
     - -0.009485
     - -0.005348
     - 0.002428
     - -0.008967
   * - RESIDUAL_P3
     - residual, Legendre P3 of Ix/200 uA
     - uA
     - 0.00163
     - 0.008455
     - 0.0391
     - 0.0005176
   * - RESIDUAL_P4
     - residual, Legendre P4 of Ix/200 uA
     - uA
     - 0.001906
     - 0.006972
     - 0.01781
     - 0.001835
   * - RESIDUAL_P5
     - residual, Legendre P5 of Ix/200 uA
     - uA
     - 0.0001169
     - 0.003231
     - 0.01724
     - -4.149e-05
   * - F0
     - current gain, natural frequency
     - MHz
     - 25.23
     - 27.59
     - 19.73
     - 30.24
   * - Q
     - current gain, quality factor
     - 1
     - 0.5003
     - 0.51
     - 0.5309
     - 0.4644
   * - IQ_CODE0
     - quiescent current, code 0
     - uA
     - 131.1
     - 127.7
     - 130.3
     - 132.8
   * - IQ_CODE1
     - quiescent current, code 1
     - uA
     - 179
     - 173.7
     - 177.7
     - 181.4
   * - IQ_CODE2
     - quiescent current, code 2
     - uA
     - 226.8
     - 216
     - 224.9
     - 230
   * - IQ_CODE3
     - quiescent current, code 3
     - uA
     - 274.7
     - 251.5
     - 271.3
     - 278.6
