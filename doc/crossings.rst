.. Written by scripts/crossings.tcl (make crossings) from source revision f5b48d3.
.. Edit the script and rerun it, not this file.

=========================
TMA2X2 corner crossings
=========================

The trim code of TMA2X2 is chosen once per process corner at 1.2 V and 27 C and
then held over the supply range of 1.14 to 1.26 V and the temperature range of
-40 to 85 C. This document gives the sparam, function, noise, startup and model benches
at every crossing of the ends of these ranges with the process and passive
corners, run once on the design at source revision ``f5b48d3``. Each figure
comes from ``signoff sim`` on the configuration that ``scripts/crossings.tcl``
writes into ``build/crossings/``. It includes the locked limits, so every
locked row of these benches is judged at every crossing. Mismatch is left out
(``--samples 0``), and the crossings are not part of CI.

In these runs every leaf cell was simulated from the netlist extracted from
its layout.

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
is the one chosen by the sparam bench. The codes of the function, noise and
model benches are added in parentheses where their own search chose another.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7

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
     - Model error (dB)
     - Model IIP3 (dBm)
   * - ``tt_114_m40_rb_cb``
     - 6
     - 11.84
     - 1.178
     - -12.45
     - -12.05
     - 72.04
     - 0.632
     - 4.001
     - 11.8
     - 84.5
     - 0.9802
     - 1.124
     - 1.572
     - 0.0009967
     - -3.45
   * - ``tt_114_m40_rb_cw``
     - 6
     - 11.83
     - 0.934
     - -14.04
     - -12.11
     - 87.63
     - 0.5464
     - 4.025
     - 11.79
     - 84.8
     - 0.9802
     - 1.131
     - 1.798
     - 0.003193
     - -3.426
   * - ``tt_114_m40_rw_cb``
     - 11
     - 11.99
     - 0.7002
     - -12.37
     - -12.08
     - 69.15
     - 0.6202
     - 4.011
     - 11.94
     - 141.5
     - 1.012
     - 0.1879
     - 2.334
     - 0.008002
     - -2.964
   * - ``tt_114_m40_rw_cw``
     - 12
     - 12.19
     - 0.9884
     - -13.71
     - -11.98
     - 81.74
     - 0.5325
     - 4.019
     - 12.14
     - 136.7
     - 1.008
     - 1.43
     - 2.775
     - 0.00954
     - -3.067
   * - ``tt_114_85_rb_cb``
     - 6
     - 11.72
     - 1.107
     - -12.55
     - -13.57
     - 77.73
     - 0.6268
     - 5.575
     - 11.67
     - 36.4
     - 0.9534
     - 0.8677
     - 1.227
     - 0.007326
     - -3.67
   * - ``tt_114_85_rb_cw``
     - 6
     - 11.69
     - 0.7988
     - -14.06
     - -13.45
     - 94.42
     - 0.5398
     - 5.622
     - 11.64
     - 36.6
     - 0.9534
     - 0.8985
     - 1.381
     - 0.009685
     - -3.627
   * - ``tt_114_85_rw_cb``
     - 11
     - 11.85
     - 0.9195
     - -11.93
     - -10.52
     - 73.16
     - 0.614
     - 5.544
     - 11.79
     - 70.9
     - 0.9935
     - 0.8826
     - 1.763
     - 0.01419
     - -4.061
   * - ``tt_114_85_rw_cw``
     - 12
     - 11.99
     - 1.247
     - -13.02
     - -10.45
     - 86.54
     - 0.5257
     - 5.581
     - 11.93
     - 67.7
     - 0.9896
     - 0.3985
     - 2.078
     - 0.0155
     - -4.087
   * - ``tt_126_m40_rb_cb``
     - 6
     - 12.41
     - 1.205
     - -12.46
     - -12.07
     - 69.51
     - 0.631
     - 3.889
     - 12.37
     - 161.1
     - 1.097
     - 0.5624
     - 1.443
     - 0.000101
     - -2.695
   * - ``tt_126_m40_rb_cw``
     - 6
     - 12.4
     - 0.9599
     - -14.04
     - -12.13
     - 84.57
     - 0.5457
     - 3.912
     - 12.36
     - 161.4
     - 1.097
     - 0.2347
     - 1.702
     - 0.002051
     - -2.668
   * - ``tt_126_m40_rw_cb``
     - 11
     - 12.29
     - 0.6546
     - -12.37
     - -12.05
     - 68.55
     - 0.6198
     - 3.964
     - 12.24
     - 185.3
     - 1.13
     - 1.371
     - 2.292
     - 0.006959
     - -2.551
   * - ``tt_126_m40_rw_cw``
     - 12
     - 12.5
     - 0.9454
     - -13.72
     - -11.95
     - 80.93
     - 0.5322
     - 3.969
     - 12.45
     - 182.8
     - 1.126
     - 1.893
     - 2.744
     - 0.008408
     - -2.616
   * - ``tt_126_85_rb_cb``
     - 6
     - 12.26
     - 1.157
     - -12.55
     - -13.51
     - 75.71
     - 0.6263
     - 5.45
     - 12.22
     - 76.4
     - 1.07
     - 0.7124
     - 1.167
     - 0.004633
     - -3.435
   * - ``tt_126_85_rb_cw``
     - 6
     - 12.23
     - 0.8422
     - -14.06
     - -13.39
     - 92
     - 0.5393
     - 5.495
     - 12.19
     - 76.5
     - 1.07
     - 0.7033
     - 1.335
     - 0.006961
     - -3.391
   * - ``tt_126_85_rw_cb``
     - 11
     - 12.21
     - 0.8766
     - -11.93
     - -10.48
     - 72.15
     - 0.6137
     - 5.465
     - 12.15
     - 109.5
     - 1.112
     - 0.2928
     - 1.722
     - 0.01301
     - -3.702
   * - ``tt_126_85_rw_cw``
     - 12
     - 12.37
     - 1.206
     - -13.02
     - -10.41
     - 85.27
     - 0.5255
     - 5.498
     - 12.31
     - 106.5
     - 1.108
     - 1.039
     - 2.044
     - 0.01437
     - -3.732
   * - ``ss_114_m40_rb_cb``
     - 9
     - 11.81
     - 1.237
     - -12.47
     - -12.06
     - 70.84
     - 0.6319
     - 4.117
     - 11.71
     - 30.1
     - 0.9664
     - 3.354
     - 3.512
     - 0.0003429
     - -4.328
   * - ``ss_114_m40_rb_cw``
     - 9
     - 11.8
     - 0.9913
     - -14.06
     - -12.12
     - 86.17
     - 0.5463
     - 4.142
     - 11.7
     - 30.3
     - 0.9664
     - 3.405
     - 3.571
     - 0.001911
     - -4.31
   * - ``ss_114_m40_rw_cb``
     - 12
     - 11.97
     - 0.6307
     - -12.39
     - -12.06
     - 67.91
     - 0.6202
     - 4.059
     - 11.88
     - 99.8
     - 1.009
     - 2.682
     - 3.101
     - 0.005993
     - -4.168
   * - ``ss_114_m40_rw_cw``
     - 12
     - 11.92
     - 0.9352
     - -13.74
     - -11.97
     - 82.34
     - 0.5327
     - 4.101
     - 11.83
     - 100
     - 1.009
     - 2.676
     - 3.408
     - 0.00811
     - -4.105
   * - ``ss_114_85_rb_cb``
     - 9
     - 11.3
     - 1.151
     - -12.58
     - -13.59
     - 75.73
     - 0.6269
     - 5.81
     - 11.25
     - 6.2
     - 0.9363
     - 1.165
     - 1.437
     - 0.007888
     - -3.383
   * - ``ss_114_85_rb_cw``
     - 9
     - 11.27
     - 0.8431
     - -14.09
     - -13.46
     - 91.96
     - 0.5397
     - 5.86
     - 11.23
     - 6.4
     - 0.9363
     - 1.218
     - 1.55
     - 0.01039
     - -3.341
   * - ``ss_114_85_rw_cb``
     - 12
     - 11.85
     - 0.9005
     - -11.94
     - -10.5
     - 71.03
     - 0.6138
     - 5.577
     - 11.79
     - 89.7
     - 0.989
     - 1.265
     - 1.868
     - 0.01293
     - -3.966
   * - ``ss_114_85_rw_cw``
     - 12
     - 11.77
     - 1.242
     - -13.04
     - -10.43
     - 85.94
     - 0.5257
     - 5.647
     - 11.71
     - 90
     - 0.989
     - 1.19
     - 2.162
     - 0.01495
     - -3.877
   * - ``ss_126_m40_rb_cb``
     - 9
     - 12.83
     - 1.259
     - -12.47
     - -12.09
     - 65.65
     - 0.6302
     - 3.879
     - 12.79
     - 136.7
     - 1.081
     - 1.107
     - 1.585
     - 0.001728
     - -3.483
   * - ``ss_126_m40_rb_cw``
     - 9
     - 12.82
     - 1.013
     - -14.06
     - -12.15
     - 79.88
     - 0.545
     - 3.901
     - 12.78
     - 137
     - 1.081
     - 1.098
     - 1.82
     - 0.000468
     - -3.463
   * - ``ss_126_m40_rw_cb``
     - 12
     - 12.53
     - 0.6148
     - -12.39
     - -12.03
     - 65.46
     - 0.6194
     - 3.94
     - 12.48
     - 208.9
     - 1.126
     - 0.9332
     - 2.355
     - 0.005302
     - -3.253
   * - ``ss_126_m40_rw_cw``
     - 12
     - 12.48
     - 0.9208
     - -13.74
     - -11.94
     - 79.38
     - 0.5321
     - 3.98
     - 12.43
     - 209.2
     - 1.126
     - 1.675
     - 2.804
     - 0.007393
     - -3.187
   * - ``ss_126_85_rb_cb``
     - 9
     - 12.44
     - 1.177
     - -12.56
     - -13.49
     - 72.5
     - 0.6256
     - 5.479
     - 12.4
     - 96.1
     - 1.052
     - 0.8835
     - 1.243
     - 0.003845
     - -3.004
   * - ``ss_126_85_rb_cw``
     - 9
     - 12.41
     - 0.8659
     - -14.08
     - -13.37
     - 88.1
     - 0.5388
     - 5.525
     - 12.37
     - 96.2
     - 1.052
     - 0.913
     - 1.393
     - 0.006262
     - -2.961
   * - ``ss_126_85_rw_cb``
     - 12
     - 12.24
     - 0.8568
     - -11.94
     - -10.46
     - 70.07
     - 0.6135
     - 5.484
     - 12.18
     - 138.9
     - 1.107
     - 0.7976
     - 1.784
     - 0.01172
     - -3.657
   * - ``ss_126_85_rw_cw``
     - 12
     - 12.17
     - 1.201
     - -13.04
     - -10.4
     - 84.81
     - 0.5255
     - 5.553
     - 12.11
     - 139.3
     - 1.107
     - 0.2333
     - 2.101
     - 0.01375
     - -3.567
   * - ``ff_114_m40_rb_cb``
     - 6
     - 12.2
     - 1.157
     - -12.44
     - -12.04
     - 71.12
     - 0.6315
     - 3.927
     - 12.15
     - 102.4
     - 0.9805
     - 0.633
     - 1.43
     - 0.001426
     - -3.36
   * - ``ff_114_m40_rb_cw``
     - 6
     - 12.19
     - 0.9119
     - -14.01
     - -12.11
     - 86.52
     - 0.546
     - 3.95
     - 12.15
     - 102.7
     - 0.9805
     - 0.3755
     - 1.689
     - 0.003584
     - -3.335
   * - ``ff_114_m40_rw_cb``
     - 11
     - 12.13
     - 0.7038
     - -12.35
     - -12.07
     - 69.74
     - 0.6201
     - 3.991
     - 12.08
     - 127.2
     - 1.012
     - 1.238
     - 2.267
     - 0.008763
     - -3.195
   * - ``ff_114_m40_rw_cw``
     - 11
     - 12.08
     - 1.005
     - -13.69
     - -11.98
     - 84.58
     - 0.5327
     - 4.033
     - 12.03
     - 127.5
     - 1.012
     - 1.779
     - 2.712
     - 0.01079
     - -3.127
   * - ``ff_114_85_rb_cb``
     - 6
     - 11.76
     - 1.103
     - -12.54
     - -13.58
     - 79.98
     - 0.6272
     - 5.58
     - 11.72
     - 16.2
     - 0.9541
     - 0.6831
     - 1.158
     - 0.007574
     - -4.209
   * - ``ff_114_85_rb_cw``
     - 6
     - 11.74
     - 0.79
     - -14.04
     - -13.46
     - 97.17
     - 0.54
     - 5.627
     - 11.69
     - 16.3
     - 0.9541
     - 0.6489
     - 1.325
     - 0.009889
     - -4.167
   * - ``ff_114_85_rw_cb``
     - 11
     - 11.89
     - 0.9055
     - -11.91
     - -10.52
     - 74.88
     - 0.6142
     - 5.55
     - 11.83
     - 49.4
     - 0.9942
     - -0
     - 1.702
     - 0.01408
     - -4.567
   * - ``ff_114_85_rw_cw``
     - 11
     - 11.82
     - 1.243
     - -13.01
     - -10.45
     - 90.61
     - 0.5261
     - 5.62
     - 11.75
     - 49.7
     - 0.9942
     - 1.019
     - 2.019
     - 0.016
     - -4.478
   * - ``ff_126_m40_rb_cb``
     - 6
     - 12.52
     - 1.195
     - -12.44
     - -12.05
     - 70.33
     - 0.6311
     - 3.877
     - 12.48
     - 131.8
     - 1.098
     - 0.3544
     - 1.399
     - 0.0002076
     - -3.067
   * - ``ff_126_m40_rb_cw``
     - 6
     - 12.52
     - 0.9465
     - -14.02
     - -12.12
     - 85.58
     - 0.5457
     - 3.899
     - 12.48
     - 132.1
     - 1.098
     - 0.7936
     - 1.663
     - 0.002346
     - -3.041
   * - ``ff_126_m40_rw_cb``
     - 11
     - 12.38
     - 0.656
     - -12.35
     - -12.04
     - 69.51
     - 0.6199
     - 3.954
     - 12.33
     - 158.3
     - 1.131
     - 1.558
     - 2.237
     - 0.007722
     - -2.807
   * - ``ff_126_m40_rw_cw``
     - 11
     - 12.33
     - 0.9591
     - -13.7
     - -11.95
     - 84.31
     - 0.5326
     - 3.994
     - 12.28
     - 158.6
     - 1.131
     - 2.049
     - 2.688
     - 0.009758
     - -2.738
   * - ``ff_126_85_rb_cb``
     - 6
     - 12.34
     - 1.153
     - -12.54
     - -13.51
     - 77.21
     - 0.6266
     - 5.447
     - 12.29
     - 51.7
     - 1.072
     - 0.4877
     - 1.121
     - 0.004772
     - -4.005
   * - ``ff_126_85_rb_cw``
     - 6
     - 12.31
     - 0.8337
     - -14.04
     - -13.38
     - 93.83
     - 0.5396
     - 5.492
     - 12.26
     - 51.8
     - 1.072
     - 0.05863
     - 1.291
     - 0.00708
     - -3.962
   * - ``ff_126_85_rw_cb``
     - 11
     - 12.26
     - 0.866
     - -11.92
     - -10.48
     - 73.67
     - 0.614
     - 5.466
     - 12.2
     - 83.5
     - 1.113
     - 0.8731
     - 1.668
     - 0.01305
     - -4.184
   * - ``ff_126_85_rw_cw``
     - 11
     - 12.19
     - 1.206
     - -13.01
     - -10.41
     - 89.17
     - 0.5259
     - 5.534
     - 12.13
     - 83.8
     - 1.113
     - 1.314
     - 1.991
     - 0.015
     - -4.094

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
     - 6 to 12
     - recorded
   * - S21 4 GHz (dB)
     - gain_4g
     - at least 11, at most 13
     - 12.83
     - ``ss_126_m40_rb_cb``
     - 11.27 to 12.83
     - met
   * - Ripple (dB)
     - ripple
     - at most 1.5
     - 1.259
     - ``ss_126_m40_rb_cb``
     - 0.6148 to 1.259
     - met
   * - S11 max (dB)
     - s11
     - at most -7
     - -11.91
     - ``ff_114_85_rw_cb``
     - -14.09 to -11.91
     - met
   * - S22 max (dB)
     - s22
     - at most -7
     - -10.4
     - ``ss_126_85_rw_cw``
     - -13.59 to -10.4
     - met
   * - K min
     - rollett_k
     - at least 1
     - 65.46
     - ``ss_126_m40_rw_cb``
     - 65.46 to 97.17
     - met
   * - \|Delta\| max
     - delta
     - at most 1
     - 0.632
     - ``tt_114_m40_rb_cb``
     - 0.5255 to 0.632
     - met
   * - NF mean (dB)
     - noise_figure
     - at most 7
     - 5.86
     - ``ss_114_85_rb_cw``
     - 3.877 to 5.86
     - met
   * - Tone gain (dB)
     - function
     - at least 11, at most 13
     - 12.79
     - ``ss_126_m40_rb_cb``
     - 11.23 to 12.79
     - met
   * - Headroom (mV)
     - headroom
     - at least 0
     - 6.2
     - ``ss_114_85_rb_cb``
     - 6.2 to 209.2
     - met
   * - Interstage (V)
     - none
     - none
     -
     -
     - 0.9363 to 1.131
     - recorded
   * - Supply settle (us)
     - startup_supply
     - at most 5
     - 3.40523
     - ``ss_114_m40_rb_cw``
     - -0 to 3.4052
     - met
   * - Enable settle (us)
     - startup_enable
     - at most 5
     - 3.57052
     - ``ss_114_m40_rb_cw``
     - 1.1209 to 3.5705
     - met
   * - Model error (dB)
     - model_gain
     - at most 0.5
     - 0.016
     - ``ff_114_85_rw_cw``
     - 0.000101 to 0.016
     - met
   * - Model IIP3 (dBm)
     - iip3
     - at least -12
     - -4.567
     - ``ff_114_85_rw_cb``
     - -4.567 to -2.551
     - met

6. Run time
===========

The table gives the time of each bench over the 48 crossings, from one
``signoff sim`` with ``-j 7`` on a machine of 8 cores. CPU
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
     - 103
     - 645
     - 13.4
   * - function
     - 1141
     - 7548
     - 157.3
   * - noise
     - 246
     - 1582
     - 33.0
   * - startup
     - 1907
     - 11455
     - 238.6
   * - model
     - 726
     - 4841
     - 100.9
