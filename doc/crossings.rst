.. Written by scripts/crossings.tcl (make crossings) from source revision d9b5fc8.
.. Edit the script and rerun it, not this file.

=========================
TMA2X2 corner crossings
=========================

The trim code of TMA2X2 is chosen once per process corner at 1.2 V and 27 C and
then held over the supply range of 1.14 to 1.26 V and the temperature range of
-40 to 85 C. This document gives the sparam, function, noise and startup benches
at every crossing of the ends of these ranges with the process and passive
corners, run once on the design at source revision ``d9b5fc8``. Each figure
comes from ``signoff sim`` on the configuration that ``scripts/crossings.tcl``
writes into ``build/crossings/``. It includes the locked limits, so every
locked row of these benches is judged at every crossing. Mismatch is left out
(``--samples 0``), and the crossings are not part of CI.

In these runs bias_gen was simulated from its schematic netlist, and
every other leaf cell from the netlist extracted from its layout.

1. Crossings
============

The crossings are every combination of the values below, 48 in all. Each
crossing trims at its own process, resistor and capacitor corner at 1.2 V and
27 C (``trim_vdd`` and ``trim_temp``), then runs the bench at its supply and
temperature with that code. The HBT corner follows the resistor corner. A
crossing is named by its fields in the order of the table, for example
``ss_114_m40_rb_cw``.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Field
     - Values
     - In the name
   * - Process
     - tt, ss, ff
     - tt, ss, ff
   * - VDD
     - 1.14, 1.26 V
     - 114, 126
   * - Temperature
     - -40, 85 C
     - m40, 85
   * - Resistors
     - bcs, wcs
     - rb, rw
   * - Capacitors
     - bcs, wcs
     - cb, cw

2. Results
==========

The table gives the main figures at each crossing. A figure that misses a
locked row is set in bold with the row's name. A bench that did not run, or
printed no value of a figure, is shown as failed at that crossing. The code
is the one chosen by the sparam bench. The codes of the function and noise
benches are added in parentheses where their own search chose another.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 7 7 7 7 7 7 7 7 7

   * - Crossing
     - Code
     - S21 4 GHz (dB)
     - Ripple (dB)
     - S11 max (dB)
     - S22 max (dB)
     - K min
     - \|Delta\| max
     - NF mean (dB)
     - Tone gain (dB)
     - Headroom (mV)
     - Interstage (V)
     - Supply settle (us)
     - Enable settle (us)
   * - ``tt_114_m40_rb_cb``
     - 5
     - 11.81
     - 1.197
     - -12.44
     - -12.06
     - 85.17
     - 0.6324
     - 4.006
     - 11.76
     - 86.3
     - 0.9815
     - 1.18
     - 1.608
   * - ``tt_114_m40_rb_cw``
     - 5
     - 11.81
     - 0.9604
     - -14.02
     - -12.12
     - 103.7
     - 0.5469
     - 4.029
     - 11.76
     - 86.6
     - 0.9815
     - 1.227
     - 1.833
   * - ``tt_114_m40_rw_cb``
     - 10
     - 11.94
     - 0.6886
     - -12.36
     - -12.07
     - 82.27
     - 0.6207
     - 4.02
     - 11.89
     - 143.4
     - 1.013
     - 0.7001
     - 2.364
   * - ``tt_114_m40_rw_cw``
     - 11
     - 12.16
     - 0.9709
     - -13.71
     - -11.98
     - 97.5
     - 0.533
     - 4.026
     - 12.11
     - 138.4
     - 1.01
     - 0.8983
     - 2.805
   * - ``tt_114_85_rb_cb``
     - 5
     - 11.72
     - 1.138
     - -12.54
     - -13.57
     - 92.16
     - 0.6273
     - 5.576
     - 11.68
     - 37.6
     - 0.9545
     - 0.9338
     - 1.287
   * - ``tt_114_85_rb_cw``
     - 5
     - 11.7
     - 0.8395
     - -14.05
     - -13.45
     - 112.1
     - 0.5402
     - 5.622
     - 11.66
     - 37.8
     - 0.9545
     - 0.9906
     - 1.434
   * - ``tt_114_85_rw_cb``
     - 10
     - 11.84
     - 0.9028
     - -11.92
     - -10.52
     - 87.61
     - 0.6146
     - 5.55
     - 11.79
     - 72
     - 0.9947
     - 1.094
     - 1.826
   * - ``tt_114_85_rw_cw``
     - 11
     - 12.01
     - 1.225
     - -13.02
     - -10.45
     - 103.9
     - 0.5262
     - 5.585
     - 11.95
     - 68.8
     - 0.9907
     - 0.9737
     - 2.134
   * - ``tt_126_m40_rb_cb``
     - 5
     - 12.37
     - 1.225
     - -12.44
     - -12.07
     - 82.91
     - 0.6315
     - 3.896
     - 12.33
     - 162.3
     - 1.098
     - 0.7535
     - 1.48
   * - ``tt_126_m40_rb_cw``
     - 5
     - 12.37
     - 0.9865
     - -14.03
     - -12.13
     - 101
     - 0.5462
     - 3.918
     - 12.33
     - 162.5
     - 1.098
     - 0.6094
     - 1.737
   * - ``tt_126_m40_rw_cb``
     - 10
     - 12.24
     - 0.642
     - -12.36
     - -12.04
     - 82.31
     - 0.6204
     - 3.973
     - 12.19
     - 186.4
     - 1.131
     - 1.209
     - 2.328
   * - ``tt_126_m40_rw_cw``
     - 11
     - 12.47
     - 0.9267
     - -13.71
     - -11.95
     - 97.42
     - 0.5327
     - 3.976
     - 12.42
     - 183.8
     - 1.128
     - 1.755
     - 2.778
   * - ``tt_126_85_rb_cb``
     - 5
     - 12.26
     - 1.188
     - -12.54
     - -13.5
     - 90.75
     - 0.6268
     - 5.452
     - 12.22
     - 77.3
     - 1.071
     - 0.7985
     - 1.228
   * - ``tt_126_85_rb_cw``
     - 5
     - 12.24
     - 0.8831
     - -14.05
     - -13.38
     - 110.4
     - 0.5398
     - 5.496
     - 12.2
     - 77.4
     - 1.071
     - 0.8429
     - 1.395
   * - ``tt_126_85_rw_cb``
     - 10
     - 12.2
     - 0.859
     - -11.92
     - -10.48
     - 87.25
     - 0.6144
     - 5.47
     - 12.14
     - 110.5
     - 1.113
     - 0.6527
     - 1.784
   * - ``tt_126_85_rw_cw``
     - 11
     - 12.38
     - 1.183
     - -13.02
     - -10.41
     - 103.4
     - 0.5261
     - 5.502
     - 12.32
     - 107.4
     - 1.109
     - 0.06452
     - 2.101
   * - ``ss_114_m40_rb_cb``
     - 7
     - 11.64
     - 1.249
     - -12.46
     - -12.07
     - 84.71
     - 0.6326
     - 4.128
     - 11.59
     - 36.6
     - 0.9713
     - 3.318
     - 3.488
   * - ``ss_114_m40_rb_cw``
     - 8
     - 11.81
     - 1.018
     - -14.05
     - -12.13
     - 101.2
     - 0.5467
     - 4.14
     - 11.71
     - 31.5
     - 0.9672
     - 3.373
     - 3.546
   * - ``ss_114_m40_rw_cb``
     - 11
     - 11.94
     - 0.6183
     - -12.38
     - -12.06
     - 80.92
     - 0.6207
     - 4.065
     - 11.86
     - 101.5
     - 1.01
     - 2.705
     - 3.115
   * - ``ss_114_m40_rw_cw``
     - 11
     - 11.9
     - 0.9176
     - -13.73
     - -11.97
     - 98.22
     - 0.5332
     - 4.106
     - 11.81
     - 101.7
     - 1.01
     - 2.739
     - 3.426
   * - ``ss_114_85_rb_cb``
     - 7
     - 11.24
     - 1.178
     - -12.56
     - -13.57
     - 90.14
     - 0.6275
     - 5.797
     - 11.2
     - 14.9
     - 0.9427
     - 1.207
     - 1.486
   * - ``ss_114_85_rb_cw``
     - 8
     - 11.31
     - 0.8838
     - -14.08
     - -13.46
     - 107.4
     - 0.5402
     - 5.853
     - 11.27
     - 7.3
     - 0.937
     - 1.272
     - 1.599
   * - ``ss_114_85_rw_cb``
     - 11
     - 11.85
     - 0.8843
     - -11.94
     - -10.5
     - 84.94
     - 0.6144
     - 5.579
     - 11.79
     - 91.1
     - 0.9901
     - 1.388
     - 1.921
   * - ``ss_114_85_rw_cw``
     - 11
     - 11.79
     - 1.221
     - -13.04
     - -10.43
     - 102.9
     - 0.5263
     - 5.649
     - 11.73
     - 91.4
     - 0.9901
     - 1.404
     - 2.211
   * - ``ss_126_m40_rb_cb``
     - 7
     - 12.6
     - 1.27
     - -12.46
     - -12.09
     - 79.6
     - 0.631
     - 3.905
     - 12.55
     - 144.5
     - 1.087
     - 1.164
     - 1.618
   * - ``ss_126_m40_rb_cw``
     - 8
     - 12.82
     - 1.041
     - -14.04
     - -12.15
     - 94.71
     - 0.5454
     - 3.902
     - 12.78
     - 138.2
     - 1.082
     - 1.201
     - 1.845
   * - ``ss_126_m40_rw_cb``
     - 11
     - 12.5
     - 0.6022
     - -12.38
     - -12.03
     - 78.63
     - 0.6199
     - 3.947
     - 12.45
     - 210.6
     - 1.127
     - 0.116
     - 2.387
   * - ``ss_126_m40_rw_cw``
     - 11
     - 12.46
     - 0.9029
     - -13.73
     - -11.94
     - 95.45
     - 0.5327
     - 3.987
     - 12.41
     - 210.9
     - 1.127
     - 1.453
     - 2.832
   * - ``ss_126_85_rb_cb``
     - 7
     - 12.28
     - 1.206
     - -12.55
     - -13.49
     - 87.87
     - 0.6264
     - 5.498
     - 12.24
     - 101.2
     - 1.058
     - 0.9483
     - 1.298
   * - ``ss_126_85_rb_cw``
     - 8
     - 12.45
     - 0.9074
     - -14.07
     - -13.37
     - 104.8
     - 0.5393
     - 5.522
     - 12.41
     - 97
     - 1.052
     - 1.007
     - 1.446
   * - ``ss_126_85_rw_cb``
     - 11
     - 12.24
     - 0.8395
     - -11.94
     - -10.46
     - 84.62
     - 0.6141
     - 5.488
     - 12.19
     - 139.9
     - 1.108
     - 1.064
     - 1.839
   * - ``ss_126_85_rw_cw``
     - 11
     - 12.18
     - 1.179
     - -13.04
     - -10.4
     - 102.5
     - 0.5261
     - 5.557
     - 12.12
     - 140.3
     - 1.108
     - 0.8602
     - 2.154
   * - ``ff_114_m40_rb_cb``
     - 5
     - 12.16
     - 1.176
     - -12.42
     - -12.05
     - 84.11
     - 0.6319
     - 3.934
     - 12.11
     - 103.7
     - 0.9818
     - 0.7941
     - 1.472
   * - ``ff_114_m40_rb_cw``
     - 5
     - 12.16
     - 0.9388
     - -14
     - -12.11
     - 102.4
     - 0.5465
     - 3.956
     - 12.11
     - 104
     - 0.9818
     - 0.6898
     - 1.724
   * - ``ff_114_m40_rw_cb``
     - 10
     - 12.08
     - 0.6909
     - -12.34
     - -12.07
     - 83.06
     - 0.6206
     - 4.001
     - 12.03
     - 128.4
     - 1.013
     - 1.009
     - 2.305
   * - ``ff_114_m40_rw_cw``
     - 10
     - 12.04
     - 0.9864
     - -13.69
     - -11.98
     - 100.8
     - 0.5332
     - 4.041
     - 11.99
     - 128.7
     - 1.013
     - 1.615
     - 2.748
   * - ``ff_114_85_rb_cb``
     - 5
     - 11.77
     - 1.133
     - -12.52
     - -13.57
     - 95.1
     - 0.6276
     - 5.581
     - 11.72
     - 17.2
     - 0.9552
     - 0.7641
     - 1.222
   * - ``ff_114_85_rb_cw``
     - 5
     - 11.75
     - 0.8303
     - -14.03
     - -13.45
     - 115.7
     - 0.5405
     - 5.627
     - 11.7
     - 17.3
     - 0.9552
     - 0.7949
     - 1.383
   * - ``ff_114_85_rw_cb``
     - 10
     - 11.89
     - 0.8873
     - -11.91
     - -10.52
     - 89.87
     - 0.6148
     - 5.555
     - 11.82
     - 50.5
     - 0.9954
     - 0.6395
     - 1.77
   * - ``ff_114_85_rw_cw``
     - 10
     - 11.82
     - 1.219
     - -13
     - -10.45
     - 108.9
     - 0.5266
     - 5.624
     - 11.76
     - 50.7
     - 0.9953
     - 0.4001
     - 2.076
   * - ``ff_126_m40_rb_cb``
     - 5
     - 12.49
     - 1.215
     - -12.43
     - -12.06
     - 84.01
     - 0.6315
     - 3.883
     - 12.44
     - 132.9
     - 1.099
     - 0.1805
     - 1.44
   * - ``ff_126_m40_rb_cw``
     - 5
     - 12.49
     - 0.9734
     - -14.01
     - -12.12
     - 102.3
     - 0.5462
     - 3.905
     - 12.44
     - 133.1
     - 1.099
     - 0.4797
     - 1.703
   * - ``ff_126_m40_rw_cb``
     - 10
     - 12.33
     - 0.6422
     - -12.34
     - -12.03
     - 83.65
     - 0.6205
     - 3.963
     - 12.28
     - 159.3
     - 1.132
     - 1.454
     - 2.281
   * - ``ff_126_m40_rw_cw``
     - 10
     - 12.29
     - 0.9397
     - -13.69
     - -11.95
     - 101.6
     - 0.5331
     - 4.003
     - 12.24
     - 159.6
     - 1.132
     - 1.95
     - 2.724
   * - ``ff_126_85_rb_cb``
     - 5
     - 12.34
     - 1.183
     - -12.52
     - -13.5
     - 92.78
     - 0.627
     - 5.449
     - 12.29
     - 52.5
     - 1.073
     - 0.6238
     - 1.185
   * - ``ff_126_85_rb_cw``
     - 5
     - 12.32
     - 0.8741
     - -14.03
     - -13.38
     - 112.9
     - 0.5401
     - 5.493
     - 12.27
     - 52.7
     - 1.073
     - 0.5897
     - 1.356
   * - ``ff_126_85_rw_cb``
     - 10
     - 12.25
     - 0.8468
     - -11.91
     - -10.48
     - 89.36
     - 0.6146
     - 5.471
     - 12.19
     - 84.4
     - 1.114
     - 0.5693
     - 1.738
   * - ``ff_126_85_rw_cw``
     - 10
     - 12.19
     - 1.182
     - -13
     - -10.41
     - 108.3
     - 0.5264
     - 5.539
     - 12.13
     - 84.7
     - 1.114
     - 1.137
     - 2.052

3. Missed rows
==============

Every locked row of these benches was met at every crossing where its bench
ran.

The row function_tt has the same figure and limits as the row function. The
specification binds it at tt alone, but ``--corner`` takes the place of every
row's corners, so it is judged at each crossing and listed with function.

4. Failed runs
==============

Every bench ran and printed its figures at every crossing.

5. Worst values
===============

The table gives the worst value of each figure over the crossings, as signoff
printed it for the figure's row, with the row's limit and the range of the
figure. The codes and the interstage voltage have no limit, so only their
range is given.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 10 18 14 10

   * - Figure
     - Row
     - Limit
     - Worst
     - Crossing
     - Range
     - Status
   * - Code
     - none
     - none
     -
     -
     - 5 to 11
     - recorded
   * - S21 4 GHz (dB)
     - gain_4g
     - at least 11, at most 13
     - 12.82
     - ``ss_126_m40_rb_cw``
     - 11.24 to 12.82
     - met
   * - Ripple (dB)
     - ripple
     - at most 1.5
     - 1.27
     - ``ss_126_m40_rb_cb``
     - 0.6022 to 1.27
     - met
   * - S11 max (dB)
     - s11
     - at most -7
     - -11.91
     - ``ff_114_85_rw_cb``
     - -14.08 to -11.91
     - met
   * - S22 max (dB)
     - s22
     - at most -7
     - -10.4
     - ``ss_126_85_rw_cw``
     - -13.57 to -10.4
     - met
   * - K min
     - rollett_k
     - at least 1
     - 78.63
     - ``ss_126_m40_rw_cb``
     - 78.63 to 115.7
     - met
   * - \|Delta\| max
     - delta
     - at most 1
     - 0.6326
     - ``ss_114_m40_rb_cb``
     - 0.5261 to 0.6326
     - met
   * - NF mean (dB)
     - noise_figure
     - at most 7
     - 5.853
     - ``ss_114_85_rb_cw``
     - 3.883 to 5.853
     - met
   * - Tone gain (dB)
     - function
     - at least 11, at most 13
     - 11.2
     - ``ss_114_85_rb_cb``
     - 11.2 to 12.78
     - met
   * - Headroom (mV)
     - headroom
     - at least 0
     - 7.3
     - ``ss_114_85_rb_cw``
     - 7.3 to 210.9
     - met
   * - Interstage (V)
     - none
     - none
     -
     -
     - 0.937 to 1.132
     - recorded
   * - Supply settle (us)
     - startup_supply
     - at most 5
     - 3.37298
     - ``ss_114_m40_rb_cw``
     - 0.064519 to 3.373
     - met
   * - Enable settle (us)
     - startup_enable
     - at most 5
     - 3.54555
     - ``ss_114_m40_rb_cw``
     - 1.1849 to 3.5455
     - met

6. Run time
===========

The table gives the time of each bench over the 48 crossings, from one
``signoff sim`` with ``-j 6`` on a machine of 8 cores. CPU
time is the user and system time of signoff and every simulation that it
started.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - Wall (s)
     - CPU (s)
     - CPU per crossing (s)
   * - sparam
     - 104
     - 525
     - 10.9
   * - function
     - 1324
     - 7576
     - 157.8
   * - noise
     - 196
     - 1093
     - 22.8
   * - startup
     - 459
     - 2621
     - 54.6
