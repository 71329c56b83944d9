.. Written by scripts/crossings.tcl (make crossings) from source revision 09d10dd.
.. Edit the script and rerun it, not this file.

=========================
TMA2X2 corner crossings
=========================

The trim code of TMA2X2 is chosen once per process corner at 1.2 V and 27 C and
then held over the supply range of 1.14 to 1.26 V and the temperature range of
-40 to 85 C. This document gives the sparam, function, noise and startup benches
at every crossing of the ends of these ranges with the process and passive
corners, run once on the design at source revision ``09d10dd``. Each figure
comes from ``signoff sim`` on the configuration that ``scripts/crossings.tcl``
writes into ``build/crossings/``. It includes the locked limits, so every
locked row of these benches is judged at every crossing. Mismatch is left out
(``--samples 0``), and the crossings are not part of CI.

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
     - 4
     - 11.02
     - 1.331
     - -12.34
     - -14.96
     - 308.1
     - 0.6346
     - 4.19
     - **10.97** (function, function_tt)
     - 32.8
     - 0.9833
     - 0.6916
     - 1.352
   * - ``tt_114_m40_rb_cw``
     - 4
     - 11.02
     - 1
     - -13.9
     - -14.94
     - 374.8
     - 0.549
     - 4.215
     - **10.96** (function, function_tt)
     - 32.5
     - 0.9833
     - 1.012
     - 1.627
   * - ``tt_114_m40_rw_cb``
     - 9
     - 11.49
     - 0.5558
     - -12.32
     - -11.89
     - 317.6
     - 0.6231
     - 4.15
     - 11.42
     - 87.3
     - 1.014
     - 1.563
     - 2.229
   * - ``tt_114_m40_rw_cw``
     - 9
     - 11.42
     - 1.062
     - -13.66
     - -11.89
     - 386
     - 0.5355
     - 4.196
     - 11.35
     - 88
     - 1.014
     - 2.045
     - 2.686
   * - ``tt_114_85_rb_cb``
     - 4
     - **10.55** (gain_4g)
     - 1.206
     - -12.48
     - -13.32
     - 317.2
     - 0.6295
     - 5.777
     - **10.5** (function, function_tt)
     - 43.3
     - 0.9734
     - 0.4052
     - 1.023
   * - ``tt_114_85_rb_cw``
     - 4
     - **10.52** (gain_4g)
     - 0.808
     - -13.98
     - -13.3
     - 386.1
     - 0.5424
     - 5.827
     - **10.47** (function, function_tt)
     - 43.6
     - 0.9734
     - 0.7312
     - 1.216
   * - ``tt_114_85_rw_cb``
     - 9
     - 11.3
     - 0.9307
     - -11.93
     - -10.24
     - 326.1
     - 0.617
     - 5.643
     - 11.24
     - 96.7
     - 1.003
     - 1.063
     - 1.647
   * - ``tt_114_85_rw_cw``
     - 9
     - 11.2
     - **1.513** (ripple)
     - -13.03
     - -10.23
     - 395.5
     - 0.5287
     - 5.72
     - 11.13
     - 97.5
     - 1.003
     - 1.477
     - 1.976
   * - ``tt_126_m40_rb_cb``
     - 4
     - 12.23
     - 1.378
     - -12.35
     - -15.01
     - 332.6
     - 0.6331
     - 3.977
     - 12.19
     - 131.4
     - 1.096
     - 0.8585
     - 1.348
   * - ``tt_126_m40_rb_cw``
     - 4
     - 12.23
     - 1.048
     - -13.91
     - -14.98
     - 405.2
     - 0.5479
     - 3.999
     - 12.18
     - 131.2
     - 1.096
     - 1.154
     - 1.628
   * - ``tt_126_m40_rw_cb``
     - 9
     - 12.31
     - 0.5456
     - -12.32
     - -11.85
     - 308.3
     - 0.6221
     - 4.016
     - 12.26
     - 189.1
     - 1.129
     - 1.722
     - 2.218
   * - ``tt_126_m40_rw_cw``
     - 9
     - 12.25
     - 1.026
     - -13.67
     - -11.85
     - 374.5
     - 0.5348
     - 4.059
     - 12.19
     - 189.9
     - 1.129
     - 2.199
     - 2.679
   * - ``tt_126_85_rb_cb``
     - 4
     - 12.02
     - 1.246
     - -12.48
     - -13.23
     - 348.9
     - 0.6283
     - 5.487
     - 11.97
     - 132.2
     - 1.08
     - 0.5609
     - 1.021
   * - ``tt_126_85_rb_cw``
     - 4
     - 11.99
     - 0.8486
     - -13.98
     - -13.22
     - 424.7
     - 0.5415
     - 5.532
     - 11.94
     - 132.6
     - 1.08
     - 0.8122
     - 1.218
   * - ``tt_126_85_rw_cb``
     - 9
     - 12.14
     - 0.8993
     - -11.93
     - -10.21
     - 325
     - 0.6161
     - 5.485
     - 12.09
     - 198.3
     - 1.118
     - 1.179
     - 1.636
   * - ``tt_126_85_rw_cw``
     - 9
     - 12.04
     - 1.486
     - -13.03
     - -10.19
     - 393.7
     - 0.5281
     - 5.558
     - 11.98
     - 199.2
     - 1.118
     - 1.569
     - 1.965
   * - ``ss_114_m40_rb_cb``
     - 15
     - **10.43** (gain_4g)
     - 1.362
     - -12.39
     - -14.82
     - 105.7
     - 0.6279
     - 4.509
     - **10.36** (function, function_tt)
     - **-64.3** (headroom)
     - 0.9356
     - 0.1756
     - 1.356
   * - ``ss_114_m40_rb_cw``
     - 15
     - **10.42** (gain_4g)
     - 1.03
     - -13.94
     - -14.84
     - 127.3
     - 0.5433
     - 4.539
     - **10.36** (function, function_tt)
     - **-64.5** (headroom)
     - 0.9356
     - 0.8146
     - 1.631
   * - ``ss_114_m40_rw_cb``
     - 11
     - 11.46
     - 0.5433
     - -12.33
     - -11.9
     - 283.9
     - 0.6228
     - 4.205
     - 11.39
     - 41.3
     - 1.008
     - 1.46
     - 2.253
   * - ``ss_114_m40_rw_cw``
     - 11
     - 11.4
     - 0.9964
     - -13.68
     - -11.89
     - 345
     - 0.5352
     - 4.252
     - 11.32
     - 42
     - 1.008
     - 1.96
     - 2.717
   * - ``ss_114_85_rb_cb``
     - 15
     - **9.312** (gain_4g)
     - 1.231
     - -12.53
     - -13.55
     - 117.9
     - 0.6237
     - 6.291
     - **9.256** (function, function_tt)
     - **-49.5** (headroom)
     - 0.9365
     - 0.189
     - 1.023
   * - ``ss_114_85_rb_cw``
     - 15
     - **9.282** (gain_4g)
     - 0.833
     - -14.03
     - -13.53
     - 141.8
     - 0.5375
     - 6.348
     - **9.228** (function, function_tt)
     - **-49.2** (headroom)
     - 0.9365
     - 0.5075
     - 1.221
   * - ``ss_114_85_rw_cb``
     - 11
     - **10.89** (gain_4g)
     - 0.8685
     - -11.94
     - -10.25
     - 273.6
     - 0.6169
     - 5.799
     - **10.82** (function, function_tt)
     - 45.2
     - 0.9973
     - 0.9366
     - 1.671
   * - ``ss_114_85_rw_cw``
     - 11
     - **10.79** (gain_4g)
     - 1.453
     - -13.04
     - -10.24
     - 332.2
     - 0.5286
     - 5.879
     - **10.72** (function, function_tt)
     - 45.9
     - 0.9973
     - 1.406
     - 2.002
   * - ``ss_126_m40_rb_cb``
     - 15
     - **13.42** (gain_4g)
     - 1.43
     - -12.36
     - -14.97
     - 203
     - 0.6296
     - 3.95
     - **13.35** (function, function_tt)
     - 20.1
     - 1.038
     - 0.7812
     - 1.357
   * - ``ss_126_m40_rb_cw``
     - 15
     - **13.41** (gain_4g)
     - 1.099
     - -13.91
     - -14.95
     - 247.2
     - 0.545
     - 3.972
     - **13.35** (function, function_tt)
     - 19.9
     - 1.038
     - 1.094
     - 1.639
   * - ``ss_126_m40_rw_cb``
     - 11
     - 12.55
     - 0.5465
     - -12.34
     - -11.84
     - 280.6
     - 0.6217
     - 4.01
     - 12.49
     - 141.3
     - 1.122
     - 1.659
     - 2.246
   * - ``ss_126_m40_rw_cw``
     - 11
     - 12.49
     - 0.959
     - -13.69
     - -11.84
     - 341
     - 0.5344
     - 4.053
     - 12.42
     - 141.8
     - 1.122
     - 2.146
     - 2.709
   * - ``ss_126_85_rb_cb``
     - 15
     - 12.02
     - 1.251
     - -12.49
     - -13.37
     - 177.4
     - 0.6255
     - 5.696
     - 11.96
     - 12.3
     - 1.021
     - 0.4408
     - 1.028
   * - ``ss_126_85_rb_cw``
     - 15
     - 11.99
     - 0.8544
     - -13.99
     - -13.35
     - 215.7
     - 0.5391
     - 5.745
     - 11.93
     - 12.6
     - 1.021
     - 0.7542
     - 1.224
   * - ``ss_126_85_rw_cb``
     - 11
     - 12
     - 0.8406
     - -11.95
     - -10.2
     - 301.3
     - 0.6162
     - 5.559
     - 11.94
     - 144.7
     - 1.111
     - 1.123
     - 1.659
   * - ``ss_126_85_rw_cw``
     - 11
     - 11.9
     - 1.43
     - -13.05
     - -10.19
     - 365.5
     - 0.5281
     - 5.634
     - 11.84
     - 145.5
     - 1.111
     - 1.533
     - 1.991
   * - ``ff_114_m40_rb_cb``
     - 2
     - 11.24
     - 1.282
     - -12.32
     - -14.96
     - 374.4
     - 0.6348
     - 4.108
     - 11.19
     - 96.1
     - 0.9926
     - 0.8228
     - 1.342
   * - ``ff_114_m40_rb_cw``
     - 2
     - 11.23
     - 0.9542
     - -13.88
     - -14.91
     - 456
     - 0.5493
     - 4.132
     - 11.19
     - 95.9
     - 0.9926
     - 1.11
     - 1.612
   * - ``ff_114_m40_rw_cb``
     - 7
     - 11.42
     - 0.6327
     - -12.3
     - -11.88
     - 347.4
     - 0.6233
     - 4.137
     - 11.36
     - 148.2
     - 1.021
     - 1.659
     - 2.201
   * - ``ff_114_m40_rw_cw``
     - 7
     - 11.35
     - 1.137
     - -13.64
     - -11.88
     - 421.8
     - 0.5357
     - 4.183
     - 11.29
     - 148.9
     - 1.021
     - 2.133
     - 2.653
   * - ``ff_114_85_rb_cb``
     - 2
     - 11.14
     - 1.144
     - -12.45
     - -13.28
     - 396.5
     - 0.6296
     - 5.612
     - 11.09
     - 99.4
     - 0.9779
     - 0.5624
     - 1.019
   * - ``ff_114_85_rb_cw``
     - 2
     - 11.11
     - 0.7524
     - -13.95
     - -13.26
     - 482.7
     - 0.5425
     - 5.66
     - 11.06
     - 99.6
     - 0.9779
     - 0.8058
     - 1.211
   * - ``ff_114_85_rw_cb``
     - 7
     - 11.38
     - 1.01
     - -11.91
     - -10.23
     - 360.3
     - 0.617
     - 5.598
     - 11.32
     - 157.5
     - 1.01
     - 1.149
     - 1.624
   * - ``ff_114_85_rw_cw``
     - 7
     - 11.27
     - **1.589** (ripple)
     - -13.01
     - -10.22
     - 436
     - 0.5287
     - 5.674
     - 11.22
     - 158.3
     - 1.01
     - 1.534
     - 1.948
   * - ``ff_126_m40_rb_cb``
     - 2
     - 12.1
     - 1.322
     - -12.33
     - -14.99
     - 369.5
     - 0.6335
     - 3.972
     - 12.06
     - 197.5
     - 1.107
     - 0.9178
     - 1.337
   * - ``ff_126_m40_rb_cw``
     - 2
     - 12.09
     - 0.9951
     - -13.89
     - -14.94
     - 450.1
     - 0.5482
     - 3.993
     - 12.05
     - 197.2
     - 1.107
     - 1.199
     - 1.612
   * - ``ff_126_m40_rw_cb``
     - 7
     - 12.11
     - 0.5939
     - -12.3
     - -11.86
     - 337.9
     - 0.6224
     - 4.035
     - 12.07
     - 250.9
     - 1.136
     - 1.779
     - 2.191
   * - ``ff_126_m40_rw_cw``
     - 7
     - 12.05
     - 1.102
     - -13.65
     - -11.85
     - 410.1
     - 0.535
     - 4.079
     - 12
     - 251.6
     - 1.136
     - 2.254
     - 2.643
   * - ``ff_126_85_rb_cb``
     - 2
     - 12.16
     - 1.182
     - -12.46
     - -13.22
     - 388.2
     - 0.6282
     - 5.425
     - 12.12
     - 176.3
     - 1.09
     - 0.609
     - 1.013
   * - ``ff_126_85_rb_cw``
     - 2
     - 12.13
     - 0.7908
     - -13.96
     - -13.2
     - 471.9
     - 0.5414
     - 5.47
     - 12.09
     - 177.3
     - 1.09
     - 0.8389
     - 1.208
   * - ``ff_126_85_rw_cb``
     - 7
     - 12.14
     - 0.9758
     - -11.91
     - -10.2
     - 349.9
     - 0.616
     - 5.469
     - 12.09
     - 209.9
     - 1.124
     - 1.208
     - 1.608
   * - ``ff_126_85_rw_cw``
     - 7
     - 12.04
     - **1.559** (ripple)
     - -13.01
     - -10.19
     - 423.1
     - 0.528
     - 5.543
     - 11.99
     - 211.1
     - 1.124
     - 1.582
     - 1.939

3. Missed rows
==============

The following crossings missed locked rows.

- ``tt_114_m40_rb_cb``: function, function_tt
- ``tt_114_m40_rb_cw``: function, function_tt
- ``tt_114_85_rb_cb``: function, function_tt, gain_4g
- ``tt_114_85_rb_cw``: function, function_tt, gain_4g
- ``tt_114_85_rw_cw``: ripple
- ``ss_114_m40_rb_cb``: function, function_tt, gain_4g, headroom
- ``ss_114_m40_rb_cw``: function, function_tt, gain_4g, headroom
- ``ss_114_85_rb_cb``: function, function_tt, gain_4g, headroom
- ``ss_114_85_rb_cw``: function, function_tt, gain_4g, headroom
- ``ss_114_85_rw_cb``: function, function_tt, gain_4g
- ``ss_114_85_rw_cw``: function, function_tt, gain_4g
- ``ss_126_m40_rb_cb``: function, function_tt, gain_4g
- ``ss_126_m40_rb_cw``: function, function_tt, gain_4g
- ``ff_114_85_rw_cw``: ripple
- ``ff_126_85_rw_cw``: ripple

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
     - 2 to 15
     - recorded
   * - S21 4 GHz (dB)
     - gain_4g
     - at least 11, at most 13
     - 9.282
     - ``ss_114_85_rb_cw``
     - 9.282 to 13.42
     - missed at 10 of 48
   * - Ripple (dB)
     - ripple
     - at most 1.5
     - 1.589
     - ``ff_114_85_rw_cw``
     - 0.5433 to 1.589
     - missed at 3 of 48
   * - S11 max (dB)
     - s11
     - at most -7
     - -11.91
     - ``ff_114_85_rw_cb``
     - -14.03 to -11.91
     - met
   * - S22 max (dB)
     - s22
     - at most -7
     - -10.19
     - ``tt_126_85_rw_cw``
     - -15.01 to -10.19
     - met
   * - K min
     - rollett_k
     - at least 1
     - 105.7
     - ``ss_114_m40_rb_cb``
     - 105.7 to 482.7
     - met
   * - \|Delta\| max
     - delta
     - at most 1
     - 0.6348
     - ``ff_114_m40_rb_cb``
     - 0.528 to 0.6348
     - met
   * - NF mean (dB)
     - noise_figure
     - at most 7
     - 6.348
     - ``ss_114_85_rb_cw``
     - 3.95 to 6.348
     - met
   * - Tone gain (dB)
     - function
     - at least 11, at most 13
     - 9.228
     - ``ss_114_85_rb_cw``
     - 9.228 to 13.35
     - missed at 12 of 48
   * - Headroom (mV)
     - headroom
     - at least 0
     - -64.5
     - ``ss_114_m40_rb_cw``
     - -64.5 to 251.6
     - missed at 4 of 48
   * - Interstage (V)
     - none
     - none
     -
     -
     - 0.9356 to 1.136
     - recorded
   * - Supply settle (us)
     - startup_supply
     - at most 5
     - 2.25403
     - ``ff_126_m40_rw_cw``
     - 0.17559 to 2.254
     - met
   * - Enable settle (us)
     - startup_enable
     - at most 5
     - 2.71749
     - ``ss_114_m40_rw_cw``
     - 1.0127 to 2.7175
     - met

6. Run time
===========

The table gives the time of each bench over the 48 crossings, from one
``signoff sim`` with ``-j 2`` on a shared machine of 8 cores. CPU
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
     - 42
     - 82
     - 1.7
   * - function
     - 620
     - 1239
     - 25.8
   * - noise
     - 86
     - 167
     - 3.5
   * - startup
     - 167
     - 331
     - 6.9
