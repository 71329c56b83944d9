.. Written by scripts/crossings.tcl (make crossings) from source revisions 001bdc7 (sparam, function, noise, startup, model) and 1c857f1 (power).
.. Edit the script and rerun it, not this file.

=========================
TMA2X2 corner crossings
=========================

The trim code of TMA2X2 is chosen once per process corner at 1.2 V and 27 C and
then held over the supply range of 1.14 to 1.26 V and the temperature range of
-40 to 85 C. This document gives the sparam, function, noise, startup, model and power
benches at the crossings of these ranges with the process and passive corners,
run once on the design at source revisions ``001bdc7`` (sparam, function, noise, startup, model) and ``1c857f1`` (power). The sparam bench runs at
both ends of the supply range and at -40, 0, 27, 55 and 85 C, 120 crossings in
all. The function, noise, startup, model and power benches run
at the ends of both ranges alone, at 48 crossings, because the transient
benches take several times as long per crossing.
Each figure comes from ``signoff sim`` on the configuration that
``scripts/crossings.tcl`` writes into ``build/crossings/``. It includes the
locked limits, so every locked row of these benches is judged at every
crossing where its bench runs. Mismatch is left out (``--samples 0``), and the
crossings are not part of CI.

In these runs every leaf cell was simulated from the netlist extracted from
its layout.

1. Crossings
============

The crossings are every combination of the values below, 120 in all. The
sparam bench runs at all of them, and the function, noise, startup, model and power
benches at the 48 crossings at -40 and 85 C. Each crossing trims at its own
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
At 0, 27 and 55 C the figures of the function, noise, startup, model and power
benches are shown as not run, since these benches are not simulated there.
The code is the one chosen by the sparam bench. The codes of the function,
noise, model and power benches are added in parentheses where their own search
chose another.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7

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
     - Power code 8 (mW)
     - Power trimmed (mW)
     - Current trimmed (mA)
     - Power code 15 (mW)
     - Current code 15 (mA)
   * - ``tt_114_m40_rb_cb``
     - 5
     - 11.76
     - 1.304
     - -16.12
     - -16.96
     - 106.9
     - 0.9236
     - 4.281
     - 11.7
     - 95.9
     - 1.077
     - 0.9431
     - 1.514
     - 0.01444
     - -5.437
     - 26.93
     - 24.64
     - 21.62
     - 32.28
     - 28.31
   * - ``tt_114_m40_rb_cw``
     - 7
     - 11.92
     - 0.8303
     - -11.27
     - -10.61
     - 132.3
     - 0.936
     - 4.239
     - 11.86
     - 82.9
     - 1.073
     - 0.8476
     - 1.74
     - 0.02185
     - -5.648
     - 26.92
     - 26.18
     - 22.96
     - 32.28
     - 28.31
   * - ``tt_114_m40_rw_cb``
     - 13
     - 12.17
     - 0.9256
     - -13.48
     - -13.91
     - 93.8
     - 0.9232
     - 4.18
     - 12.11
     - 134.5
     - 1.087
     - 1.176
     - 2.299
     - 0.01589
     - -5.532
     - 17.69
     - 20.27
     - 17.78
     - 21.28
     - 18.67
   * - ``tt_114_m40_rw_cw``
     - 15
     - 12.15
     - 1.016
     - -13.45
     - -11.62
     - 116.3
     - 0.9358
     - 4.148
     - 12.08
     - 125.2
     - 1.084
     - 1.742
     - 2.74
     - 0.02122
     - -5.617
     - 17.64
     - 21.28
     - 18.67
     - 21.28
     - 18.67
   * - ``tt_114_0_rb_cb``
     - 5
     - 12.15
     - 1.373
     - -15.71
     - -17.12
     - 95.17
     - 0.9235
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - 11.54
     - 44.2
     - 1.068
     - 0.7469
     - 1.165
     - 0.04521
     - -5.691
     - 30.21
     - 27.64
     - 24.24
     - 36.15
     - 31.71
   * - ``tt_114_85_rb_cw``
     - 7
     - 11.62
     - 1.069
     - -11.8
     - -11.27
     - 111.5
     - 0.9355
     - 5.849
     - 11.55
     - 35.7
     - 1.063
     - 0.7147
     - 1.309
     - 0.05544
     - -5.693
     - 30.2
     - 29.35
     - 25.75
     - 36.15
     - 31.71
   * - ``tt_114_85_rw_cb``
     - 13
     - 11.75
     - 1.149
     - -12.31
     - -11.87
     - 80.17
     - 0.9225
     - 5.712
     - 11.68
     - 66
     - 1.081
     - 0.4478
     - 1.711
     - 0.03859
     - -5.964
     - 19.58
     - 22.38
     - 19.63
     - 23.49
     - 20.6
   * - ``tt_114_85_rw_cw``
     - 15
     - 11.61
     - 1.392
     - -12.4
     - -11.75
     - 99.67
     - 0.9352
     - 5.706
     - 11.53
     - 59.9
     - 1.078
     - 0.8292
     - 2.023
     - 0.04382
     - -5.897
     - 19.56
     - 23.49
     - 20.6
     - 23.49
     - 20.6
   * - ``tt_126_m40_rb_cb``
     - 5
     - 12.29
     - 1.331
     - -16.11
     - -17.03
     - 100.6
     - 0.9236
     - 4.189
     - 12.24
     - 166.7
     - 1.195
     - 0.1796
     - 1.394
     - 0.00764
     - -4.937
     - 30.38
     - 27.79
     - 22.05
     - 36.43
     - 28.92
   * - ``tt_126_m40_rb_cw``
     - 7
     - 12.52
     - 0.8475
     - -11.24
     - -10.64
     - 123.6
     - 0.9359
     - 4.129
     - 12.47
     - 160.3
     - 1.191
     - 0.835
     - 1.657
     - 0.0146
     - -5.089
     - 30.37
     - 29.52
     - 23.43
     - 36.43
     - 28.92
   * - ``tt_126_m40_rw_cb``
     - 13
     - 12.5
     - 0.8861
     - -13.48
     - -13.89
     - 90.49
     - 0.9232
     - 4.13
     - 12.44
     - 180.9
     - 1.206
     - 1.557
     - 2.267
     - 0.01084
     - -5.26
     - 19.87
     - 22.76
     - 18.06
     - 23.89
     - 18.96
   * - ``tt_126_m40_rw_cw``
     - 15
     - 12.51
     - 0.9762
     - -13.43
     - -11.68
     - 111.9
     - 0.9358
     - 4.091
     - 12.45
     - 176
     - 1.203
     - 2.024
     - 2.716
     - 0.01628
     - -5.307
     - 19.83
     - 23.89
     - 18.96
     - 23.89
     - 18.96
   * - ``tt_126_0_rb_cb``
     - 5
     - 12.56
     - 1.414
     - -15.71
     - -17.08
     - 90.91
     - 0.9235
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - 12.08
     - 83.7
     - 1.187
     - 0.5294
     - 1.104
     - 0.0317
     - -5.504
     - 33.93
     - 31.03
     - 24.63
     - 40.66
     - 32.27
   * - ``tt_126_85_rb_cw``
     - 7
     - 12.19
     - 1.097
     - -11.81
     - -11.36
     - 104.8
     - 0.9355
     - 5.723
     - 12.13
     - 75.4
     - 1.182
     - 0.39
     - 1.267
     - 0.04024
     - -5.537
     - 33.93
     - 32.96
     - 26.16
     - 40.66
     - 32.27
   * - ``tt_126_85_rw_cb``
     - 13
     - 12.14
     - 1.103
     - -12.31
     - -11.85
     - 76.82
     - 0.9226
     - 5.63
     - 12.08
     - 104.7
     - 1.2
     - 0.8622
     - 1.672
     - 0.02995
     - -5.726
     - 21.87
     - 24.99
     - 19.83
     - 26.23
     - 20.82
   * - ``tt_126_85_rw_cw``
     - 15
     - 12.03
     - 1.352
     - -12.39
     - -11.73
     - 95.45
     - 0.9353
     - 5.615
     - 11.95
     - 98.9
     - 1.197
     - 1.273
     - 1.996
     - 0.03478
     - -5.676
     - 21.85
     - 26.23
     - 20.82
     - 26.23
     - 20.82
   * - ``ss_114_m40_rb_cb``
     - 7
     - 11.66
     - 1.358
     - -15.97
     - -17
     - 110.2
     - 0.9233
     - 4.376
     - 11.59
     - 46.4
     - 1.073
     - 3.281
     - 3.45
     - 0.01645
     - -6.159
     - 26
     - 26.24
     - 23.02
     - 32.3
     - 28.34
   * - ``ss_114_m40_rb_cw``
     - 9
     - 11.68
     - 0.8696
     - -11.07
     - -10.63
     - 139.5
     - 0.9357
     - 4.368
     - 11.56
     - 35.4
     - 1.069
     - 3.322
     - 3.497
     - 0.0252
     - -6.244
     - 25.96
     - 27.76
     - 24.35
     - 32.3
     - 28.34
   * - ``ss_114_m40_rw_cb``
     - 14
     - 12.09
     - 0.8837
     - -13.49
     - -13.89
     - 96.92
     - 0.923
     - 4.234
     - 12
     - 93
     - 1.086
     - 2.48
     - 3.013
     - 0.01491
     - -6.348
     - 17.36
     - 20.81
     - 18.26
     - 21.32
     - 18.7
   * - ``ss_114_m40_rw_cw``
     - 15
     - 11.82
     - 0.9816
     - -13.18
     - -11.66
     - 124.7
     - 0.9356
     - 4.239
     - 11.71
     - 88.7
     - 1.084
     - 2.337
     - 3.325
     - 0.0209
     - -6.284
     - 17.27
     - 21.32
     - 18.7
     - 21.32
     - 18.7
   * - ``ss_114_0_rb_cb``
     - 7
     - 11.9
     - 1.425
     - -15.73
     - -17.1
     - 100.2
     - 0.9233
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - 11.2
     - 27
     - 1.063
     - 1.089
     - 1.379
     - 0.05022
     - -5.452
     - 30.26
     - 29.42
     - 25.81
     - 36.14
     - 31.7
   * - ``ss_114_85_rb_cw``
     - 9
     - 11.08
     - 1.078
     - -11.58
     - -11.28
     - 122.6
     - 0.9353
     - 6.082
     - 11.01
     - 12.7
     - 1.059
     - 1.117
     - 1.491
     - 0.06233
     - -5.331
     - 30.26
     - 31.12
     - 27.3
     - 36.14
     - 31.7
   * - ``ss_114_85_rw_cb``
     - 14
     - 11.71
     - 1.156
     - -12.32
     - -11.85
     - 82.81
     - 0.9225
     - 5.758
     - 11.64
     - 83.5
     - 1.079
     - 1.029
     - 1.811
     - 0.03641
     - -5.823
     - 19.64
     - 23.01
     - 20.19
     - 23.57
     - 20.68
   * - ``ss_114_85_rw_cw``
     - 15
     - 11.33
     - 1.406
     - -12.4
     - -11.74
     - 106.4
     - 0.9351
     - 5.79
     - 11.25
     - 79
     - 1.077
     - 0.8213
     - 2.106
     - 0.04133
     - -5.643
     - 19.61
     - 23.57
     - 20.68
     - 23.57
     - 20.68
   * - ``ss_126_m40_rb_cb``
     - 7
     - 12.57
     - 1.361
     - -15.92
     - -17.07
     - 98.93
     - 0.9235
     - 4.187
     - 12.51
     - 154.6
     - 1.191
     - 0.8975
     - 1.527
     - 0.006008
     - -5.488
     - 30.55
     - 29.69
     - 23.56
     - 36.64
     - 29.08
   * - ``ss_126_m40_rb_cw``
     - 9
     - 12.69
     - 0.869
     - -11.05
     - -10.66
     - 123.7
     - 0.9357
     - 4.15
     - 12.63
     - 142.2
     - 1.187
     - 0.718
     - 1.757
     - 0.01389
     - -5.599
     - 30.53
     - 31.43
     - 24.94
     - 36.64
     - 29.08
   * - ``ss_126_m40_rw_cb``
     - 14
     - 12.7
     - 0.8809
     - -13.48
     - -13.87
     - 90.18
     - 0.923
     - 4.117
     - 12.64
     - 202.2
     - 1.204
     - 1.393
     - 2.324
     - 0.008264
     - -5.72
     - 19.94
     - 23.44
     - 18.6
     - 24.01
     - 19.05
   * - ``ss_126_m40_rw_cw``
     - 15
     - 12.45
     - 0.9725
     - -13.12
     - -11.69
     - 115.8
     - 0.9356
     - 4.113
     - 12.38
     - 197.8
     - 1.203
     - 1.906
     - 2.774
     - 0.0147
     - -5.659
     - 19.89
     - 24.01
     - 19.05
     - 24.01
     - 19.05
   * - ``ss_126_0_rb_cb``
     - 7
     - 12.8
     - 1.421
     - -15.72
     - -17.05
     - 90.01
     - 0.9234
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - 12.14
     - 107.9
     - 1.182
     - 0.7551
     - 1.179
     - 0.0317
     - -5.147
     - 34.13
     - 33.16
     - 26.32
     - 40.89
     - 32.45
   * - ``ss_126_85_rb_cw``
     - 9
     - 12.17
     - 1.065
     - -11.61
     - -11.35
     - 107.3
     - 0.9354
     - 5.786
     - 12.11
     - 100.1
     - 1.177
     - 0.7286
     - 1.326
     - 0.04082
     - -5.063
     - 34.13
     - 35.1
     - 27.86
     - 40.89
     - 32.45
   * - ``ss_126_85_rw_cb``
     - 14
     - 12.14
     - 1.114
     - -12.31
     - -11.83
     - 78.72
     - 0.9225
     - 5.66
     - 12.08
     - 134.4
     - 1.198
     - 0.3219
     - 1.736
     - 0.02762
     - -5.609
     - 22
     - 25.78
     - 20.46
     - 26.4
     - 20.95
   * - ``ss_126_85_rw_cw``
     - 15
     - 11.79
     - 1.372
     - -12.4
     - -11.72
     - 101
     - 0.9351
     - 5.681
     - 11.72
     - 131.7
     - 1.197
     - 1.016
     - 2.055
     - 0.03251
     - -5.431
     - 21.97
     - 26.4
     - 20.95
     - 26.4
     - 20.95
   * - ``ff_114_m40_rb_cb``
     - 5
     - 12.07
     - 1.324
     - -16.09
     - -16.95
     - 99.92
     - 0.9238
     - 4.225
     - 12.01
     - 108.3
     - 1.077
     - 0.2654
     - 1.383
     - 0.01388
     - -5.448
     - 26.87
     - 24.58
     - 21.56
     - 32.21
     - 28.26
   * - ``ff_114_m40_rb_cw``
     - 6
     - 12.02
     - 0.8371
     - -11.53
     - -10.61
     - 127.1
     - 0.9362
     - 4.199
     - 11.96
     - 105.1
     - 1.075
     - 0.7195
     - 1.638
     - 0.02119
     - -5.505
     - 26.86
     - 25.35
     - 22.23
     - 32.21
     - 28.26
   * - ``ff_114_m40_rw_cb``
     - 12
     - 12.08
     - 0.9194
     - -13.47
     - -13.91
     - 92.23
     - 0.9234
     - 4.19
     - 12.02
     - 125.6
     - 1.088
     - 1.467
     - 2.235
     - 0.01716
     - -5.631
     - 17.66
     - 19.73
     - 17.3
     - 21.24
     - 18.63
   * - ``ff_114_m40_rw_cw``
     - 15
     - 12.34
     - 1.008
     - -13.6
     - -11.63
     - 110.2
     - 0.9361
     - 4.121
     - 12.27
     - 117.8
     - 1.084
     - 1.925
     - 2.679
     - 0.02172
     - -5.772
     - 17.63
     - 21.24
     - 18.63
     - 21.24
     - 18.63
   * - ``ff_114_0_rb_cb``
     - 5
     - 12.32
     - 1.416
     - -15.69
     - -17.11
     - 90.49
     - 0.9236
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - 11.59
     - 23.7
     - 1.068
     - 0.4979
     - 1.093
     - 0.0476
     - -6.193
     - 30.09
     - 27.53
     - 24.15
     - 36.04
     - 31.61
   * - ``ff_114_85_rb_cw``
     - 6
     - 11.47
     - 1.12
     - -12.04
     - -11.31
     - 110.5
     - 0.9356
     - 5.87
     - 11.4
     - 19.6
     - 1.066
     - 0.3459
     - 1.254
     - 0.05577
     - -6.129
     - 30.09
     - 28.39
     - 24.9
     - 36.04
     - 31.61
   * - ``ff_114_85_rw_cb``
     - 12
     - 11.58
     - 1.127
     - -12.3
     - -11.87
     - 79.42
     - 0.9226
     - 5.743
     - 11.51
     - 47.8
     - 1.082
     - 0.7968
     - 1.649
     - 0.04028
     - -6.31
     - 19.49
     - 21.72
     - 19.05
     - 23.38
     - 20.51
   * - ``ff_114_85_rw_cw``
     - 15
     - 11.65
     - 1.362
     - -12.39
     - -11.75
     - 96.07
     - 0.9354
     - 5.707
     - 11.56
     - 38.7
     - 1.078
     - 1.225
     - 1.964
     - 0.04593
     - -6.349
     - 19.47
     - 23.38
     - 20.51
     - 23.38
     - 20.51
   * - ``ff_126_m40_rb_cb``
     - 5
     - 12.41
     - 1.374
     - -16.09
     - -17.06
     - 96.52
     - 0.9238
     - 4.176
     - 12.35
     - 137.8
     - 1.196
     - 0.73
     - 1.352
     - 0.007747
     - -5.233
     - 30.21
     - 27.63
     - 21.92
     - 36.23
     - 28.75
   * - ``ff_126_m40_rb_cw``
     - 6
     - 12.36
     - 0.8782
     - -11.51
     - -10.65
     - 123
     - 0.9362
     - 4.148
     - 12.31
     - 134.3
     - 1.194
     - 0.9993
     - 1.621
     - 0.01517
     - -5.296
     - 30.2
     - 28.49
     - 22.61
     - 36.23
     - 28.75
   * - ``ff_126_m40_rw_cb``
     - 12
     - 12.34
     - 0.8731
     - -13.47
     - -13.89
     - 89.86
     - 0.9234
     - 4.151
     - 12.29
     - 156.6
     - 1.208
     - 1.674
     - 2.212
     - 0.01241
     - -5.4
     - 19.78
     - 22.07
     - 17.52
     - 23.76
     - 18.86
   * - ``ff_126_m40_rw_cw``
     - 15
     - 12.62
     - 0.9592
     - -13.6
     - -11.71
     - 107.4
     - 0.9361
     - 4.08
     - 12.55
     - 148.7
     - 1.204
     - 2.136
     - 2.657
     - 0.01693
     - -5.536
     - 19.76
     - 23.76
     - 18.86
     - 23.76
     - 18.86
   * - ``ff_126_0_rb_cb``
     - 5
     - 12.7
     - 1.459
     - -15.69
     - -17.06
     - 87.03
     - 0.9236
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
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
     - 12.15
     - 58.8
     - 1.187
     - 0.03877
     - 1.056
     - 0.03324
     - -6.017
     - 33.7
     - 30.82
     - 24.46
     - 40.39
     - 32.06
   * - ``ff_126_85_rb_cw``
     - 6
     - 12.05
     - 1.145
     - -12.06
     - -11.41
     - 103.9
     - 0.9357
     - 5.741
     - 11.98
     - 54.8
     - 1.185
     - 0.434
     - 1.226
     - 0.04092
     - -5.977
     - 33.7
     - 31.78
     - 25.22
     - 40.39
     - 32.06
   * - ``ff_126_85_rw_cb``
     - 12
     - 11.97
     - 1.083
     - -12.3
     - -11.85
     - 76.24
     - 0.9226
     - 5.659
     - 11.9
     - 81.7
     - 1.202
     - 1.062
     - 1.623
     - 0.03164
     - -6.045
     - 21.72
     - 24.19
     - 19.2
     - 26.04
     - 20.67
   * - ``ff_126_85_rw_cw``
     - 15
     - 12.08
     - 1.323
     - -12.39
     - -11.73
     - 91.97
     - 0.9355
     - 5.612
     - 12
     - 73
     - 1.197
     - 1.418
     - 1.94
     - 0.03635
     - -6.117
     - 21.7
     - 26.04
     - 20.67
     - 26.04
     - 20.67

3. Missed rows
==============

Every locked row of these benches was met at every crossing where its bench
ran.

The row function_tt has the same figure and limits as the row function. The
specification binds it at tt alone, but ``--corner`` takes the place of every
row's corners, so it is judged at each crossing of the function bench and
listed with function. The row power, supply power at code 8, is bound at tt
alone in the same way and judged here at every crossing of the power bench.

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
   * - Tone gain (dB)
     - function
     - at least 11, at most 13
     - 11.01
     - ``ss_114_85_rb_cw``
     - 11.01 to 12.64
     - met
   * - Headroom (mV)
     - headroom
     - at least 0
     - 12.7
     - ``ss_114_85_rb_cw``
     - 12.7 to 202.2
     - met
   * - Interstage (V)
     - none
     - none
     -
     -
     - 1.059 to 1.208
     - recorded
   * - Supply settle (us)
     - startup_supply
     - at most 5
     - 3.32157
     - ``ss_114_m40_rb_cw``
     - 0.038775 to 3.3216
     - met
   * - Enable settle (us)
     - startup_enable
     - at most 5
     - 3.49681
     - ``ss_114_m40_rb_cw``
     - 1.0564 to 3.4968
     - met
   * - Model error (dB)
     - model_gain
     - at most 0.5
     - 0.06233
     - ``ss_114_85_rb_cw``
     - 0.006008 to 0.06233
     - met
   * - Model IIP3 (dBm)
     - iip3
     - at least -12
     - -6.349
     - ``ff_114_85_rw_cw``
     - -6.349 to -4.937
     - met
   * - Power code 8 (mW)
     - power
     - at most 40
     - 34.13
     - ``ss_126_85_rb_cb``
     - 17.27 to 34.13
     - met
   * - Power trimmed (mW)
     - none
     - none
     -
     -
     - 19.73 to 35.1
     - recorded
   * - Current trimmed (mA)
     - none
     - none
     -
     -
     - 17.3 to 27.86
     - recorded
   * - Power code 15 (mW)
     - none
     - none
     -
     -
     - 21.24 to 40.89
     - recorded
   * - Current code 15 (mA)
     - none
     - none
     -
     -
     - 18.63 to 32.45
     - recorded

6. Drift at a held code
=======================

A cascade of two matrices on one code doubles each matrix's drift in dB. The
table gives, for each process and passive corner, the sparam bench's figures
over its crossings at both supplies and at -40, 0, 27, 55 and 85 C, all at the
code trimmed there: the least and greatest gain at 4 GHz and their spread, the
greatest change of the gain at 4 GHz from 1.14 to 1.26 V at one temperature
(1.26 V less 1.14 V, with the temperature), the worst ripple and the least S21
from 0.5 to 8 GHz. The aims of a single matrix for a cascade of two (TMA2X2
design review, H1) are not locked rows: the gain at 4 GHz inside 11.3 to 12.7 dB
(window) with a spread of 1.2 dB or less (spread), a supply change of 0.3 dB or
less (supply) and a ripple of 1.0 dB or less (ripple). The last column names the
aims that a corner misses.

.. list-table::
   :header-rows: 1
   :widths: 8 9 10 6 14 8 14 8 9 14

   * - Process
     - Resistors
     - Capacitors
     - Code
     - S21 4 GHz (dB)
     - Spread (dB)
     - Supply change (dB)
     - Ripple (dB)
     - In-band least (dB)
     - Aims missed
   * - tt
     - bcs
     - bcs
     - 5
     - 11.60 to 12.58
     - 0.98
     - +0.53 at 85 C
     - 1.43
     - 10.70
     - supply, ripple
   * - tt
     - bcs
     - wcs
     - 7
     - 11.62 to 12.75
     - 1.13
     - +0.60 at -40 C
     - 1.10
     - 11.13
     - window, supply, ripple
   * - tt
     - wcs
     - bcs
     - 13
     - 11.75 to 12.66
     - 0.91
     - +0.39 at 85 C
     - 1.15
     - 10.79
     - supply, ripple
   * - tt
     - wcs
     - wcs
     - 15
     - 11.61 to 12.64
     - 1.03
     - +0.42 at 85 C
     - 1.39
     - 10.94
     - supply, ripple
   * - ss
     - bcs
     - bcs
     - 7
     - 11.27 to 12.80
     - 1.53
     - +0.93 at 55 C
     - 1.43
     - 10.35
     - window, spread, supply, ripple
   * - ss
     - bcs
     - wcs
     - 9
     - 11.08 to 12.87
     - 1.79
     - +1.09 at 85 C
     - 1.08
     - 10.57
     - window, spread, supply, ripple
   * - ss
     - wcs
     - bcs
     - 14
     - 11.71 to 12.81
     - 1.10
     - +0.61 at -40 C
     - 1.16
     - 10.71
     - window, supply, ripple
   * - ss
     - wcs
     - wcs
     - 15
     - 11.33 to 12.53
     - 1.20
     - +0.63 at -40 C
     - 1.41
     - 10.63
     - supply, ripple
   * - ff
     - bcs
     - bcs
     - 5
     - 11.66 to 12.71
     - 1.05
     - +0.55 at 85 C
     - 1.48
     - 10.77
     - window, supply, ripple
   * - ff
     - bcs
     - wcs
     - 6
     - 11.47 to 12.62
     - 1.15
     - +0.58 at 85 C
     - 1.15
     - 10.99
     - supply, ripple
   * - ff
     - wcs
     - bcs
     - 12
     - 11.58 to 12.51
     - 0.93
     - +0.39 at 85 C
     - 1.13
     - 10.65
     - supply, ripple
   * - ff
     - wcs
     - wcs
     - 15
     - 11.65 to 12.74
     - 1.09
     - +0.43 at 85 C
     - 1.36
     - 11.02
     - window, supply, ripple

7. Run time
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
     - 556
     - 3137
     - 26.1
   * - function
     - 48
     - 2983
     - 18923
     - 394.2
   * - noise
     - 48
     - 393
     - 2424
     - 50.5
   * - startup
     - 48
     - 4335
     - 24119
     - 502.5
   * - model
     - 48
     - 1716
     - 11477
     - 239.1
   * - power
     - 48
     - 5946
     - 5695
     - 118.6
