.. Written by scripts/crossings.tcl (make crossings) from source revision 1c83adc.
.. Edit the script and rerun it, not this file.

=========================
TMA2X2 corner crossings
=========================

The trim code of TMA2X2 is chosen once per process corner at 1.2 V and 27 C and
then held over the supply range of 1.14 to 1.26 V and the temperature range of
-40 to 85 C. This document gives the sparam and noise
benches at the crossings of these ranges with the process and passive corners,
run once on the design at source revision ``1c83adc``. The sparam bench runs at
both ends of the supply range and at -40, 0, 27, 55 and 85 C, 120 crossings in
all. The noise bench runs
at the ends of both ranges alone, at 48 crossings, because the transient
benches take several times as long per crossing.
Each figure comes from ``signoff sim`` on the configuration that
``scripts/crossings.tcl`` writes into ``build/crossings/``. It includes the
locked limits, so every locked row of these benches is judged at every
crossing where its bench runs. Mismatch is left out (``--samples 0``), and the
crossings are not part of CI.

In these runs every leaf cell was simulated from the netlist extracted from
its layout.

The function, startup and model benches were not run at the crossings in this run, so this document holds no figure of theirs.

1. Crossings
============

The crossings are every combination of the values below, 120 in all. The
sparam bench runs at all of them, and the noise
bench at the 48 crossings at -40 and 85 C. Each crossing trims at its own
process, resistor and capacitor corner at 1.2 V and 27 C (``trim_vdd`` and
``trim_temp``), then runs the bench at its supply and temperature with that
code. The HBT corner follows the resistor corner. A crossing is named by its
fields in the order of the table, for example ``ss_114_m40_rb_cw`` or
``tt_126_55_rw_cb``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Field
     - Values
     - In the name
   * - Process
     - tt, ss, ff
     - tt, ss, ff
   * - VDD
     - 1.14, 1.26 V
     - 114, 126
   * - Temperature, sparam
     - -40, 0, 27, 55, 85 C
     - m40, 0, 27, 55, 85
   * - Temperature, other benches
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
locked row is set in bold with the row's name. A bench that did not run at one
of its crossings, or printed no value of a figure, is shown as failed there.
At 0, 27 and 55 C the figures of the noise
benches are shown as not run, since these benches are not simulated there.
The code is the one chosen by the sparam bench. The codes of the function,
noise and model benches are added in parentheses where their own search chose
another.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 7 7 7 7

   * - Crossing
     - Code
     - S21 4 GHz (dB)
     - Ripple (dB)
     - S11 max (dB)
     - S22 max (dB)
     - K min
     - \|Delta\| max
     - NF mean (dB)
   * - ``tt_114_m40_rb_cb``
     - 5
     - 11.76
     - 1.304
     - -16.12
     - -16.96
     - 106.9
     - 0.9236
     - 4.281
   * - ``tt_114_m40_rb_cw``
     - 7
     - 11.92
     - 0.8303
     - -11.27
     - -10.61
     - 132.3
     - 0.936
     - 4.239
   * - ``tt_114_m40_rw_cb``
     - 13
     - 12.17
     - 0.9256
     - -13.48
     - -13.91
     - 93.8
     - 0.9232
     - 4.18
   * - ``tt_114_m40_rw_cw``
     - 15
     - 12.15
     - 1.016
     - -13.45
     - -11.62
     - 116.3
     - 0.9358
     - 4.148
   * - ``tt_114_0_rb_cb``
     - 5
     - 12.15
     - 1.373
     - -15.71
     - -17.12
     - 95.17
     - 0.9235
     - not run
   * - ``tt_114_0_rb_cw``
     - 7
     - 12.28
     - 0.9668
     - -11.43
     - -10.91
     - 117.8
     - 0.9358
     - not run
   * - ``tt_114_0_rw_cb``
     - 13
     - 12.37
     - 0.8817
     - -13.1
     - -13.08
     - 84.9
     - 0.923
     - not run
   * - ``tt_114_0_rw_cw``
     - 15
     - 12.33
     - 1.09
     - -13.21
     - -11.96
     - 105
     - 0.9356
     - not run
   * - ``tt_114_27_rb_cb``
     - 5
     - 12.18
     - 1.387
     - -15.44
     - -16.42
     - 90.92
     - 0.9234
     - not run
   * - ``tt_114_27_rb_cw``
     - 7
     - 12.3
     - 1.019
     - -11.54
     - -11.06
     - 112.3
     - 0.9357
     - not run
   * - ``tt_114_27_rw_cb``
     - 13
     - 12.31
     - 0.8985
     - -12.84
     - -12.63
     - 81.65
     - 0.9228
     - not run
   * - ``tt_114_27_rw_cw``
     - 15
     - 12.25
     - 1.167
     - -12.95
     - -12.11
     - 101.1
     - 0.9355
     - not run
   * - ``tt_114_55_rb_cb``
     - 5
     - 11.99
     - 1.379
     - -15.16
     - -15.81
     - 89.22
     - 0.9233
     - not run
   * - ``tt_114_55_rb_cw``
     - 7
     - 12.07
     - 1.054
     - -11.67
     - -11.18
     - 110.4
     - 0.9356
     - not run
   * - ``tt_114_55_rw_cb``
     - 13
     - 12.12
     - 1.012
     - -12.58
     - -12.23
     - 80.05
     - 0.9227
     - not run
   * - ``tt_114_55_rw_cw``
     - 15
     - 12.01
     - 1.268
     - -12.68
     - -12.1
     - 99.31
     - 0.9354
     - not run
   * - ``tt_114_85_rb_cb``
     - 5
     - 11.6
     - 1.347
     - -14.87
     - -15.25
     - 89.71
     - 0.9232
     - 5.864
   * - ``tt_114_85_rb_cw``
     - 7
     - 11.62
     - 1.069
     - -11.8
     - -11.27
     - 111.5
     - 0.9355
     - 5.849
   * - ``tt_114_85_rw_cb``
     - 13
     - 11.75
     - 1.149
     - -12.31
     - -11.87
     - 80.17
     - 0.9225
     - 5.712
   * - ``tt_114_85_rw_cw``
     - 15
     - 11.61
     - 1.392
     - -12.4
     - -11.75
     - 99.67
     - 0.9352
     - 5.706
   * - ``tt_126_m40_rb_cb``
     - 5
     - 12.29
     - 1.331
     - -16.11
     - -17.03
     - 100.6
     - 0.9236
     - 4.189
   * - ``tt_126_m40_rb_cw``
     - 7
     - 12.52
     - 0.8475
     - -11.24
     - -10.64
     - 123.6
     - 0.9359
     - 4.129
   * - ``tt_126_m40_rw_cb``
     - 13
     - 12.5
     - 0.8861
     - -13.48
     - -13.89
     - 90.49
     - 0.9232
     - 4.13
   * - ``tt_126_m40_rw_cw``
     - 15
     - 12.51
     - 0.9762
     - -13.43
     - -11.68
     - 111.9
     - 0.9358
     - 4.091
   * - ``tt_126_0_rb_cb``
     - 5
     - 12.56
     - 1.414
     - -15.71
     - -17.08
     - 90.91
     - 0.9235
     - not run
   * - ``tt_126_0_rb_cw``
     - 7
     - 12.75
     - 0.998
     - -11.41
     - -10.96
     - 111.9
     - 0.9358
     - not run
   * - ``tt_126_0_rw_cb``
     - 13
     - 12.66
     - 0.836
     - -13.09
     - -13.06
     - 82.31
     - 0.923
     - not run
   * - ``tt_126_0_rw_cw``
     - 15
     - 12.64
     - 1.043
     - -13.21
     - -12.05
     - 101.9
     - 0.9356
     - not run
   * - ``tt_126_27_rb_cb``
     - 5
     - 12.58
     - 1.43
     - -15.44
     - -16.38
     - 86.98
     - 0.9234
     - not run
   * - ``tt_126_27_rb_cw``
     - 7
     - 12.73
     - 1.056
     - -11.53
     - -11.13
     - 107.3
     - 0.9357
     - not run
   * - ``tt_126_27_rw_cb``
     - 13
     - 12.63
     - 0.8463
     - -12.84
     - -12.61
     - 78.98
     - 0.9228
     - not run
   * - ``tt_126_27_rw_cw``
     - 15
     - 12.57
     - 1.122
     - -12.95
     - -12.23
     - 97.88
     - 0.9355
     - not run
   * - ``tt_126_55_rb_cb``
     - 5
     - 12.45
     - 1.418
     - -15.16
     - -15.77
     - 84.84
     - 0.9233
     - not run
   * - ``tt_126_55_rb_cw``
     - 7
     - 12.55
     - 1.088
     - -11.67
     - -11.26
     - 104.9
     - 0.9356
     - not run
   * - ``tt_126_55_rw_cb``
     - 13
     - 12.46
     - 0.9622
     - -12.58
     - -12.22
     - 77.14
     - 0.9227
     - not run
   * - ``tt_126_55_rw_cw``
     - 15
     - 12.38
     - 1.225
     - -12.68
     - -12.08
     - 95.71
     - 0.9354
     - not run
   * - ``tt_126_85_rb_cb``
     - 5
     - 12.13
     - 1.38
     - -14.86
     - -15.21
     - 84.53
     - 0.9232
     - 5.751
   * - ``tt_126_85_rb_cw``
     - 7
     - 12.19
     - 1.097
     - -11.81
     - -11.36
     - 104.8
     - 0.9355
     - 5.723
   * - ``tt_126_85_rw_cb``
     - 13
     - 12.14
     - 1.103
     - -12.31
     - -11.85
     - 76.82
     - 0.9226
     - 5.63
   * - ``tt_126_85_rw_cw``
     - 15
     - 12.03
     - 1.352
     - -12.39
     - -11.73
     - 95.45
     - 0.9353
     - 5.615
   * - ``ss_114_m40_rb_cb``
     - 7
     - 11.66
     - 1.358
     - -15.97
     - -17
     - 110.2
     - 0.9233
     - 4.376
   * - ``ss_114_m40_rb_cw``
     - 9
     - 11.68
     - 0.8696
     - -11.07
     - -10.63
     - 139.5
     - 0.9357
     - 4.368
   * - ``ss_114_m40_rw_cb``
     - 14
     - 12.09
     - 0.8837
     - -13.49
     - -13.89
     - 96.92
     - 0.923
     - 4.234
   * - ``ss_114_m40_rw_cw``
     - 15
     - 11.82
     - 0.9816
     - -13.18
     - -11.66
     - 124.7
     - 0.9356
     - 4.239
   * - ``ss_114_0_rb_cb``
     - 7
     - 11.9
     - 1.425
     - -15.73
     - -17.1
     - 100.2
     - 0.9233
     - not run
   * - ``ss_114_0_rb_cw``
     - 9
     - 11.87
     - 1.003
     - -11.22
     - -10.93
     - 127.1
     - 0.9356
     - not run
   * - ``ss_114_0_rw_cb``
     - 14
     - 12.26
     - 0.8486
     - -13.1
     - -13.06
     - 88.25
     - 0.9228
     - not run
   * - ``ss_114_0_rw_cw``
     - 15
     - 11.95
     - 1.062
     - -13.22
     - -12.01
     - 113.5
     - 0.9354
     - not run
   * - ``ss_114_27_rb_cb``
     - 7
     - 11.86
     - 1.431
     - -15.46
     - -16.4
     - 96.71
     - 0.9232
     - not run
   * - ``ss_114_27_rb_cw``
     - 9
     - 11.78
     - 1.053
     - -11.33
     - -11.09
     - 122.9
     - 0.9355
     - not run
   * - ``ss_114_27_rw_cb``
     - 14
     - 12.21
     - 0.8697
     - -12.85
     - -12.62
     - 84.89
     - 0.9227
     - not run
   * - ``ss_114_27_rw_cw``
     - 15
     - 11.88
     - 1.15
     - -12.96
     - -12.15
     - 109.1
     - 0.9353
     - not run
   * - ``ss_114_55_rb_cb``
     - 7
     - 11.65
     - 1.409
     - -15.18
     - -15.79
     - 95.24
     - 0.9231
     - not run
   * - ``ss_114_55_rb_cw``
     - 9
     - 11.52
     - 1.076
     - -11.45
     - -11.2
     - 121.4
     - 0.9354
     - not run
   * - ``ss_114_55_rw_cb``
     - 14
     - 12.03
     - 0.9991
     - -12.59
     - -12.22
     - 83.08
     - 0.9226
     - not run
   * - ``ss_114_55_rw_cw``
     - 15
     - 11.68
     - 1.264
     - -12.69
     - -12.09
     - 106.8
     - 0.9352
     - not run
   * - ``ss_114_85_rb_cb``
     - 7
     - 11.27
     - 1.361
     - -14.88
     - -15.24
     - 95.77
     - 0.9231
     - 6.033
   * - ``ss_114_85_rb_cw``
     - 9
     - 11.08
     - 1.078
     - -11.58
     - -11.28
     - 122.6
     - 0.9353
     - 6.082
   * - ``ss_114_85_rw_cb``
     - 14
     - 11.71
     - 1.156
     - -12.32
     - -11.85
     - 82.81
     - 0.9225
     - 5.758
   * - ``ss_114_85_rw_cw``
     - 15
     - 11.33
     - 1.406
     - -12.4
     - -11.74
     - 106.4
     - 0.9351
     - 5.79
   * - ``ss_126_m40_rb_cb``
     - 7
     - 12.57
     - 1.361
     - -15.92
     - -17.07
     - 98.93
     - 0.9235
     - 4.187
   * - ``ss_126_m40_rb_cw``
     - 9
     - 12.69
     - 0.869
     - -11.05
     - -10.66
     - 123.7
     - 0.9357
     - 4.15
   * - ``ss_126_m40_rw_cb``
     - 14
     - 12.7
     - 0.8809
     - -13.48
     - -13.87
     - 90.18
     - 0.923
     - 4.117
   * - ``ss_126_m40_rw_cw``
     - 15
     - 12.45
     - 0.9725
     - -13.12
     - -11.69
     - 115.8
     - 0.9356
     - 4.113
   * - ``ss_126_0_rb_cb``
     - 7
     - 12.8
     - 1.421
     - -15.72
     - -17.05
     - 90.01
     - 0.9234
     - not run
   * - ``ss_126_0_rb_cw``
     - 9
     - 12.87
     - 0.9972
     - -11.22
     - -10.97
     - 112.7
     - 0.9356
     - not run
   * - ``ss_126_0_rw_cb``
     - 14
     - 12.81
     - 0.8399
     - -13.1
     - -13.05
     - 82.66
     - 0.9229
     - not run
   * - ``ss_126_0_rw_cw``
     - 15
     - 12.53
     - 1.05
     - -13.22
     - -12.05
     - 106
     - 0.9354
     - not run
   * - ``ss_126_27_rb_cb``
     - 7
     - 12.78
     - 1.422
     - -15.45
     - -16.36
     - 86.49
     - 0.9234
     - not run
   * - ``ss_126_27_rb_cw``
     - 9
     - 12.82
     - 1.041
     - -11.34
     - -11.13
     - 108.4
     - 0.9356
     - not run
   * - ``ss_126_27_rw_cb``
     - 14
     - 12.72
     - 0.8561
     - -12.85
     - -12.6
     - 79.93
     - 0.9228
     - not run
   * - ``ss_126_27_rw_cw``
     - 15
     - 12.41
     - 1.131
     - -12.95
     - -12.22
     - 102.5
     - 0.9353
     - not run
   * - ``ss_126_55_rb_cb``
     - 7
     - 12.58
     - 1.402
     - -15.17
     - -15.75
     - 85.09
     - 0.9233
     - not run
   * - ``ss_126_55_rb_cw``
     - 9
     - 12.6
     - 1.062
     - -11.47
     - -11.25
     - 106.5
     - 0.9355
     - not run
   * - ``ss_126_55_rw_cb``
     - 14
     - 12.5
     - 0.9653
     - -12.59
     - -12.2
     - 78.6
     - 0.9227
     - not run
   * - ``ss_126_55_rw_cw``
     - 15
     - 12.17
     - 1.238
     - -12.68
     - -12.07
     - 100.8
     - 0.9352
     - not run
   * - ``ss_126_85_rb_cb``
     - 7
     - 12.2
     - 1.357
     - -14.87
     - -15.19
     - 85.54
     - 0.9232
     - 5.794
   * - ``ss_126_85_rb_cw``
     - 9
     - 12.17
     - 1.065
     - -11.61
     - -11.35
     - 107.3
     - 0.9354
     - 5.786
   * - ``ss_126_85_rw_cb``
     - 14
     - 12.14
     - 1.114
     - -12.31
     - -11.83
     - 78.72
     - 0.9225
     - 5.66
   * - ``ss_126_85_rw_cw``
     - 15
     - 11.79
     - 1.372
     - -12.4
     - -11.72
     - 101
     - 0.9351
     - 5.681
   * - ``ff_114_m40_rb_cb``
     - 5
     - 12.07
     - 1.324
     - -16.09
     - -16.95
     - 99.92
     - 0.9238
     - 4.225
   * - ``ff_114_m40_rb_cw``
     - 6
     - 12.02
     - 0.8371
     - -11.53
     - -10.61
     - 127.1
     - 0.9362
     - 4.199
   * - ``ff_114_m40_rw_cb``
     - 12
     - 12.08
     - 0.9194
     - -13.47
     - -13.91
     - 92.23
     - 0.9234
     - 4.19
   * - ``ff_114_m40_rw_cw``
     - 15
     - 12.34
     - 1.008
     - -13.6
     - -11.63
     - 110.2
     - 0.9361
     - 4.121
   * - ``ff_114_0_rb_cb``
     - 5
     - 12.32
     - 1.416
     - -15.69
     - -17.11
     - 90.49
     - 0.9236
     - not run
   * - ``ff_114_0_rb_cw``
     - 6
     - 12.24
     - 0.9954
     - -11.68
     - -10.92
     - 115.3
     - 0.936
     - not run
   * - ``ff_114_0_rw_cb``
     - 12
     - 12.24
     - 0.8656
     - -13.09
     - -13.08
     - 83.86
     - 0.9231
     - not run
   * - ``ff_114_0_rw_cw``
     - 15
     - 12.45
     - 1.072
     - -13.2
     - -11.99
     - 100.4
     - 0.9359
     - not run
   * - ``ff_114_27_rb_cb``
     - 5
     - 12.29
     - 1.438
     - -15.43
     - -16.41
     - 86.98
     - 0.9234
     - not run
   * - ``ff_114_27_rb_cw``
     - 6
     - 12.18
     - 1.06
     - -11.8
     - -11.08
     - 110.9
     - 0.9359
     - not run
   * - ``ff_114_27_rw_cb``
     - 12
     - 12.18
     - 0.8871
     - -12.83
     - -12.63
     - 80.63
     - 0.923
     - not run
   * - ``ff_114_27_rw_cw``
     - 15
     - 12.35
     - 1.146
     - -12.94
     - -12.16
     - 96.79
     - 0.9357
     - not run
   * - ``ff_114_55_rb_cb``
     - 5
     - 12.09
     - 1.434
     - -15.15
     - -15.8
     - 85.54
     - 0.9232
     - not run
   * - ``ff_114_55_rb_cw``
     - 6
     - 11.94
     - 1.099
     - -11.92
     - -11.21
     - 109.2
     - 0.9358
     - not run
   * - ``ff_114_55_rw_cb``
     - 12
     - 11.97
     - 0.9957
     - -12.57
     - -12.24
     - 79.1
     - 0.9228
     - not run
   * - ``ff_114_55_rw_cw``
     - 15
     - 12.1
     - 1.243
     - -12.67
     - -12.1
     - 95.26
     - 0.9356
     - not run
   * - ``ff_114_85_rb_cb``
     - 5
     - 11.66
     - 1.407
     - -14.85
     - -15.25
     - 86.42
     - 0.9231
     - 5.862
   * - ``ff_114_85_rb_cw``
     - 6
     - 11.47
     - 1.12
     - -12.04
     - -11.31
     - 110.5
     - 0.9356
     - 5.87
   * - ``ff_114_85_rw_cb``
     - 12
     - 11.58
     - 1.127
     - -12.3
     - -11.87
     - 79.42
     - 0.9226
     - 5.743
   * - ``ff_114_85_rw_cw``
     - 15
     - 11.65
     - 1.362
     - -12.39
     - -11.75
     - 96.07
     - 0.9354
     - 5.707
   * - ``ff_126_m40_rb_cb``
     - 5
     - 12.41
     - 1.374
     - -16.09
     - -17.06
     - 96.52
     - 0.9238
     - 4.176
   * - ``ff_126_m40_rb_cw``
     - 6
     - 12.36
     - 0.8782
     - -11.51
     - -10.65
     - 123
     - 0.9362
     - 4.148
   * - ``ff_126_m40_rw_cb``
     - 12
     - 12.34
     - 0.8731
     - -13.47
     - -13.89
     - 89.86
     - 0.9234
     - 4.151
   * - ``ff_126_m40_rw_cw``
     - 15
     - 12.62
     - 0.9592
     - -13.6
     - -11.71
     - 107.4
     - 0.9361
     - 4.08
   * - ``ff_126_0_rb_cb``
     - 5
     - 12.7
     - 1.459
     - -15.69
     - -17.06
     - 87.03
     - 0.9236
     - not run
   * - ``ff_126_0_rb_cw``
     - 6
     - 12.62
     - 1.032
     - -11.67
     - -10.98
     - 111
     - 0.936
     - not run
   * - ``ff_126_0_rw_cb``
     - 12
     - 12.51
     - 0.8206
     - -13.09
     - -13.06
     - 81.63
     - 0.9232
     - not run
   * - ``ff_126_0_rw_cw``
     - 15
     - 12.74
     - 1.025
     - -13.2
     - -12.1
     - 97.7
     - 0.9359
     - not run
   * - ``ff_126_27_rb_cb``
     - 5
     - 12.71
     - 1.478
     - -15.42
     - -16.37
     - 83.25
     - 0.9234
     - not run
   * - ``ff_126_27_rb_cw``
     - 6
     - 12.61
     - 1.094
     - -11.79
     - -11.15
     - 106.2
     - 0.9359
     - not run
   * - ``ff_126_27_rw_cb``
     - 12
     - 12.48
     - 0.8361
     - -12.83
     - -12.61
     - 78.29
     - 0.923
     - not run
   * - ``ff_126_27_rw_cw``
     - 15
     - 12.67
     - 1.102
     - -12.94
     - -12.29
     - 93.87
     - 0.9357
     - not run
   * - ``ff_126_55_rb_cb``
     - 5
     - 12.56
     - 1.47
     - -15.14
     - -15.76
     - 81.3
     - 0.9233
     - not run
   * - ``ff_126_55_rb_cw``
     - 6
     - 12.43
     - 1.13
     - -11.92
     - -11.3
     - 103.8
     - 0.9358
     - not run
   * - ``ff_126_55_rw_cb``
     - 12
     - 12.3
     - 0.9475
     - -12.57
     - -12.22
     - 76.47
     - 0.9228
     - not run
   * - ``ff_126_55_rw_cw``
     - 15
     - 12.46
     - 1.201
     - -12.67
     - -12.08
     - 91.92
     - 0.9356
     - not run
   * - ``ff_126_85_rb_cb``
     - 5
     - 12.21
     - 1.437
     - -14.85
     - -15.21
     - 81.29
     - 0.9231
     - 5.743
   * - ``ff_126_85_rb_cw``
     - 6
     - 12.05
     - 1.145
     - -12.06
     - -11.41
     - 103.9
     - 0.9357
     - 5.741
   * - ``ff_126_85_rw_cb``
     - 12
     - 11.97
     - 1.083
     - -12.3
     - -11.85
     - 76.24
     - 0.9226
     - 5.659
   * - ``ff_126_85_rw_cw``
     - 15
     - 12.08
     - 1.323
     - -12.39
     - -11.73
     - 91.97
     - 0.9355
     - 5.612

3. Missed rows
==============

Every locked row of these benches was met at every crossing where its bench
ran.

The row function_tt has the same figure and limits as the row function. The
specification binds it at tt alone, but ``--corner`` takes the place of every
row's corners, so it is judged at each crossing of the function bench and
listed with function.

4. Failed runs
==============

Every bench ran and printed its figures at each of its crossings.

5. Worst values
===============

The table gives the worst value of each figure over the crossings where its
bench ran, as signoff printed it for the figure's row, with the row's limit
and the range of the figure. The codes and the interstage voltage have no
limit, so only their range is given.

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
     - 5 to 15
     - recorded
   * - S21 4 GHz (dB)
     - gain_4g
     - at least 11, at most 13
     - 11.08
     - ``ss_114_85_rb_cw``
     - 11.08 to 12.87
     - met
   * - Ripple (dB)
     - ripple
     - at most 1.5
     - 1.478
     - ``ff_126_27_rb_cb``
     - 0.8206 to 1.478
     - met
   * - S11 max (dB)
     - s11
     - at most -7
     - -11.05
     - ``ss_126_m40_rb_cw``
     - -16.12 to -11.05
     - met
   * - S22 max (dB)
     - s22
     - at most -7
     - -10.61
     - ``tt_114_m40_rb_cw``
     - -17.12 to -10.61
     - met
   * - K min
     - rollett_k
     - at least 1
     - 76.24
     - ``ff_126_85_rw_cb``
     - 76.24 to 139.5
     - met
   * - \|Delta\| max
     - delta
     - at most 1
     - 0.9362
     - ``ff_114_m40_rb_cw``
     - 0.9225 to 0.9362
     - met
   * - NF mean (dB)
     - noise_figure
     - at most 7
     - 6.082
     - ``ss_114_85_rb_cw``
     - 4.08 to 6.082
     - met

6. Run time
===========

The table gives the time of each bench over its own crossings, from one
``signoff sim`` with ``-j 7`` on a machine of 8 cores. CPU
time is the user and system time of signoff and every simulation that it
started.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - Crossings
     - Wall (s)
     - CPU (s)
     - CPU per crossing (s)
   * - sparam
     - 120
     - 675
     - 3059
     - 25.5
   * - noise
     - 48
     - 1446
     - 2439
     - 50.8
