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
     - -0.0333
     - -0.0347
     - -0.02872
     - -0.04615
   * - GAIN_ERROR
     - gain error of the transfer fit
     - \%
     - -0.006981
     - -0.005411
     - -0.03196
     - -0.003973
   * - RESIDUAL_P2
     - residual, Legendre P2 of Ix/200 uA
     - uA
     - -0.01667
     - -0.006264
     - -0.01479
     - -0.01313
   * - RESIDUAL_P3
     - residual, Legendre P3 of Ix/200 uA
     - uA
     - 0.00585
     - 0.0082
     - 0.04934
     - 0.002686
   * - RESIDUAL_P4
     - residual, Legendre P4 of Ix/200 uA
     - uA
     - 0.001488
     - 0.007206
     - 0.01746
     - 0.001662
   * - RESIDUAL_P5
     - residual, Legendre P5 of Ix/200 uA
     - uA
     - 0.0004243
     - 0.003436
     - 0.01748
     - 0.0003306
   * - F0
     - current gain, natural frequency
     - MHz
     - 45.1
     - 49.15
     - 36.06
     - 53.21
   * - Q
     - current gain, quality factor
     - 1
     - 0.5929
     - 0.6237
     - 0.6317
     - 0.5457
   * - IQ_CODE0
     - quiescent current, code 0
     - uA
     - 150.2
     - 146.6
     - 149.3
     - 152.1
   * - IQ_CODE1
     - quiescent current, code 1
     - uA
     - 198.2
     - 192.7
     - 196.8
     - 200.8
   * - IQ_CODE2
     - quiescent current, code 2
     - uA
     - 246.2
     - 234.9
     - 244.2
     - 249.6
   * - IQ_CODE3
     - quiescent current, code 3
     - uA
     - 294.2
     - 270.5
     - 290.7
     - 298.4
