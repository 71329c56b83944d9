==============
TMA2X2 benches
==============

1. Testbench
============

Every bench instantiates the top level as ``xdut`` between a 50 ohm source and a
50 ohm load. The supply reaches ``vdd`` from the bench source ``{vdd}`` through
1 nH and 0.2 ohm. Each feed pin (``feed_mid``, ``feed_out``) reaches the same
source through the application circuit ``external_choke`` of
``spice/external.spice``: 100 um of TopMetal2 to a pad of 100 fF, a bond wire of
1 nH and 0.1 ohm, a land of 60 fF, and a 1 uH choke with 3 ohm of DC resistance
and Q = 10 at 4 GHz. The ``en`` and ``trim[3:0]`` pins are driven through 100 ohm by
PWL sources with 1 ns edges. Each of these sources also carries its final level
as its DC value, so an operating point, ``.sp`` or ``.noise`` sees the applied
code, while a transient sees the supply ramp and the edges. The cells are biased
by ``bias_gen`` alone.

The gain, match, stability and noise benches first run the trim procedure
(``scripts/trim.tcl``). It works at the corner's process with ``trim_vdd`` and
``trim_temp``, always on the circuit without mismatch, so each mismatch sample
holds the code of the typical circuit. One ngspice run steps all 16 codes by
altering the trim sources and takes a one-point ``.sp`` at 4 GHz for each. The
code whose S21 lies nearest 12.45 dB is held for the measurement at the corner. The
search fails when ngspice fails or reports an error, and when any code lacks a
valid gain. A gain that does not rise with the code is reported on stderr.

2. Benches
==========

The benches below are listed in ``signoff/tma.toml``. Command benches are Tcl
scripts that write their own decks, and plain decks are run by signoff directly.

.. list-table::
   :header-rows: 1

   * - Bench
     - Form
     - Run
     - Figures
   * - function
     - command
     - trim, then a transient from a 1 us supply ramp with en and the code
       applied at its end, and a 4 GHz tone of -30 dBm available from 6 us to
       6.03 us, measured over its last 20 ns
     - ``gain_db``, ``headroom_mv``, ``interstage_v``, ``hd2_dbc``,
       ``trim_code``
   * - sparam
     - command
     - trim, then ``.sp`` from 0.1 to 20 GHz in 50 MHz steps, and S21 from
       1 MHz to 0.5 GHz at 40 points a decade
     - ``gain_4g_db``, ``ripple_db``, ``s11_max_db``, ``s22_max_db``,
       ``s22_peak_ghz``, ``k_min``, ``delta_max``, ``trim_code``,
       ``gain_05g_db``, ``gain_8g_db``, ``gain_min_db``, ``gain_max_db``,
       ``delay_spread_ps``, ``low_corner_mhz``
   * - noise
     - command
     - trim, then ``.noise`` from 0.5 to 8 GHz at 151 evenly spaced points
     - ``nf_avg_db``, ``trim_code``, ``share_GROUP_1g_pct`` and the same at
       4 and 8 GHz
   * - power
     - command
     - code 8, transient of 4 us from a 1 us supply ramp, supply power averaged
       from 3.5 to 4 us; then operating points at code 8, at the trimmed code
       and at code 15
     - ``supply_mw``, ``supply_ma``, ``supply_trim_mw``, ``supply_trim_ma``,
       ``supply_code15_mw``, ``supply_code15_ma``, ``trim_code``
   * - startup
     - deck
     - code 8, supply ramp of 1 us with en high, en low from 8 to 10 us, en
       released by its driver at 17 us, run to 20 us
     - ``supply_settle_us``, ``enable_settle_us``, ``idle_ua``, ``float_ua``
   * - model
     - command
     - trim, ``.sp`` of the transistors, runs of bias_gen and of each gain
       cell alone over code, supply and temperature, ``.sp`` of the
       behavioural model at the trimmed code and at seven points it was not
       fitted at, and eight two-tone transients of the model at 4.00 and
       4.02 GHz
     - ``gain_error_db``, ``s21_4g_db``, ``transistor_s21_4g_db``,
       ``ripple_db``, ``s11_max_db``, ``s22_max_db``, ``iip3_dbm``,
       ``oip3_dbm``, ``im3_slope_1db``, ``im3_slope_3db``, ``trim_code``,
       ``unfitted_error_db``, ``gate_swing_mv``

The sparam bench gives ``gain_min_db`` and ``gain_max_db`` as the lowest and
highest S21 from 0.5 to 8 GHz. ``delay_spread_ps`` is the greatest less the
least group delay of S21 from 0.5 to 8 GHz, each point taken as the central
difference of the unwrapped phase over its two neighbours. ``low_corner_mhz``
is the highest frequency under 0.5 GHz at which S21 lies 3 dB under its value
at 4 GHz, interpolated between the points of the low sweep. The bench fails
when the low sweep never falls that far.

The function bench takes ``headroom_mv`` as the least Vds - Vdsat (PSP ``vds``
and ``vdss``) of the CS and cascode devices in ``xt1a``, ``xt1b``, ``xt2a`` and
``xt2b``, saved during the measured cycles. The devices are found by their nets
as described in section 3. Its transient step is left to the error control,
because a fixed 10 ps step over the whole start-up took about 310,000 points
and 6 minutes on the first cut (revision f5ef31c, schematic cells). ``gain_db`` is the 4 GHz component of ``rf_out`` against the
10 mV available input amplitude, and ``interstage_v`` is the mean of
``xdut.mid2`` over the measured cycles. ``hd2_dbc`` is the 8 GHz component of
``rf_out`` against the 4 GHz one over the same 80 cycles of the tone.

``gain_db`` reads about 0.06 dB under S21 at 4 GHz (12.44 against 12.50 dB at
tt). Part of that is the integration: scratch reruns of the function deck of
tt on revision ecda392 gave 12.461 dB with the trapezoidal rule and 12.469 dB
with Gear's method at reltol 1e-5, against 12.441 dB with Gear's method at
reltol 1e-4, the settings of the configuration. The rest fits the cubic of the
cells: a tone 24 dB under the transistors' IIP3 of -5.95 dBm is compressed by
about 0.035 dB. The bench keeps the configuration's settings, because Gear's
method avoids the timestep failures of the kit's MOS model, and a reltol of
1e-5 takes 2.4 times the analysis time.

The power bench gives ``supply_mw``, the row of the specification, from the
transient at code 8, and the other figures from operating points, which the
transient reaches in its last 0.5 us: ``supply_ma`` at code 8, and the supply
power and current at the code that the trim chose and at code 15, the most
that any trim draws. Every figure counts the current of the supply source,
which feeds vdd and both external chokes.

The noise bench holds the source resistor at 290 K (instance temperature
16.85 C). The load and the bench resistors are made noiseless with ngspice's
``noisy=0``, so the noise factor is the output noise over the part due to the
source. The noise sources are grouped as follows, and the groups must add up to
the whole output noise within 1 percent, or the bench fails.

.. list-table::
   :header-rows: 1

   * - Group
     - Contents
   * - source
     - the 50 ohm source resistor
   * - rg, ri
     - the input and interstage terminations (rsil and rppd in series)
   * - t1a, t1b, t2a, t2b
     - each gain cell
   * - coils
     - every coil and choke model
   * - bias
     - ``bias_gen``
   * - shunts
     - Rd and the drain shunts (the other rsil and rppd)
   * - damping
     - the rsil in the straps of the decoupling banks (``xdm*``) and the rppd
       of the vdd bank (``xdvdd*``)
   * - other
     - everything else, such as the tier-2 gate resistors

The startup bench computes the conducting operating point in the same deck, with
``.nodeset`` on ``xdut.xbias.nbias`` (0.7 V) and ``xdut.xbias.pbias``
(``vdd`` - 0.65 V). A settle time is the time from the ramp end, or from the
enable edge, until the supply current stays within 2 percent of its final value
(the mean over the last 0.5 us before the next edge or the end). Both settle
times are printed only when each final current lies within 5 percent of the
operating point. Otherwise the deck says why and the start-up rows fail.
``idle_ua`` is the mean supply current from 9.5 to 10 us, with en low.
``float_ua`` is the mean from 19.5 to 20 us, after a bench switch has opened
the en driver, so that only the pull-down inside ``bias_gen`` holds the pin.

The cell benches below are listed in the configurations of the drawn cells
and core (``signoff/gain_cell_t1.toml``, ``signoff/gain_cell_t2.toml``,
``signoff/bias_gen.toml`` and ``signoff/tma_core.toml``), and each simulates
its cell alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Form
     - Run
     - Figures
   * - gain_cell_t1, gain_cell_t2
     - deck
     - gate fed through 50 ohm and biased by a reference device at the cell's
       current, drain through 50 ohm, AC at 4 GHz
     - ``gm_ms``
   * - bias_gen
     - command
     - code 8, vb1 and vcas decoupled as at the top level, vb2 loaded by the
       two rhigh gate resistors and 60 fF each; a transient of 20 us from a
       1 us supply ramp, then an AC run of the loop broken at the gates of MN2
     - ``supply_ma``, ``loop_gain``, ``loop_peak_hz``, ``loop_gain_dc``,
       ``loop_phase_dc``
   * - tma_core
     - deck
     - the drawn core at code 8 with its drains and terminations unpowered,
       the input line's pins to rg through 1 Mohm, the other coil pins to
       ground through 1 Mohm, the strap pins on the supply; a 1 A AC current
       into rg at 0.5 and 4 GHz
     - ``vb1_v``, ``rg_low_ohm``, ``rg_4g_ohm``

The bias_gen bench reads the supply current as the mean from 18 to 20 us.
For the loop, ``scripts/loop.tcl`` moves the gates of every device of the
netlist that sits between pbias and source (either way round) with its gate
on nbias onto a test node. The test node keeps its DC path to nbias through
1 GH and takes the AC signal through 1 F. A copy of each moved device loads
nbias, with its drain and source at the DC voltages of the real ones and at
AC ground, so that no test signal reaches nbias through the copies.
``loop_gain`` is the peak of v(nbias)/v(test node) from 10 Hz to 20 GHz, and
the operating point of the AC run must carry the transient's supply current
within 5 percent, or the bench fails.

The model bench fits one parameter set from runs of the blocks alone at the
corner, never from the amplifier's operating point. bias_gen is run at every
code from 1.14 to 1.26 V in 30 mV steps at -40, -10, 27, 55 and 85 C, and vb1,
vb2, vcas and the supply current are each fitted as a quadratic in code,
supply and temperature about code 8, 1.2 V and 27 C. vcas is fitted where it
stays 10 mV under the supply, and the card holds it there, because the
generator clamps it at vdd. A run of the fit more than 10 mV from its point
fails the bench. Each gain cell is run alone with its drain at 1.1 V at the
same temperatures, its gate swept over the generator's range and 0.2 V each
side at five cascode voltages. A quintic fitted over 0.2 V about each of
seven biases gives the bias current, gm and the square and cubic terms, each
fitted as a quadratic in gate bias, cascode voltage and temperature. AC runs
at 0.1 and 8 GHz, with the gate and then the drain driven, at three gate and
three cascode voltages, give the other branches as planes in the same
variables: Cgd, gm and gds from the 0.1 GHz point, the input and output
branches (a capacitance with its series resistance) and the lag of the
transconductance (a pole and a first-order all-pass) from the 8 GHz point.
The card is written to ``model_cells.spice`` in the run folder, under the
names of the transistor cells, so the model runs in the same top level, lines
and coil models as the transistors.

The card is then run at the trimmed code and, one change at a time, at the
code less and more 3, at 1.14 and 1.26 V and at -40 and 85 C; a code outside 0
to 15, or a supply or temperature equal to the corner's own, is left out.
``unfitted_error_db`` is the largest difference in S21 at 4 GHz over those
points, which are written to ``unfitted.txt``. ``gate_swing_mv`` is the
largest peak swing of two -25 dBm tones at the four gates, from an AC run of
the transistors at 4.00 and 4.02 GHz, and the bench fails when it exceeds the
0.2 V fit window.

The two-tone runs drive the model from two series sine sources and 50 ohm into
50 ohm. They start from the operating point, settle for 30 ns and are read over
the next 50 ns, which holds whole periods of the 20 MHz spacing. The steps are
held at 1 ps with reltol 1e-6, and the amplitudes at 4.00, 4.02, 3.98 and
4.04 GHz are read by a Fourier integral over that window
(``scripts/twotone.tcl``). The intercept is taken at -25 dBm a tone, from the
mean of the two tones and the stronger product. The twotone review bench also
runs one tone at 4 GHz (30 ns settle, 5 ns window, 1 ps steps) at -40 dBm and
then from -19 dBm up in 3 dB steps until the gain has fallen 1 dB, and gives
the input and output 1 dB compression points, ``p1db_in_dbm`` and
``p1db_out_dbm``, interpolated between the runs and written to
``compression.txt``. The runs at 1 dB and 3 dB
below it must show the tones falling 1 dB/dB and the products 3 dB/dB, each
within 10 percent, or the bench fails. The runs at -40 to -15 dBm are written to
``twotone.txt`` for the datasheet curve. ``tests/model.test`` and
``tests/twotone.test`` check the fits and the two-tone code on known answers.

The eye bench, a review bench of ``make review`` with no row, trims and then
drives rf_in from 50 ohm with a 10 Gb/s PRBS7 pattern (polynomial x^7 + x^6 +
1, three periods), 50 mV open circuit on each side of 0 V, with straight edges
of 30 ps centred on the bit boundaries, and loads rf_out with 50 ohm. The
source idles at 0 V for 1 ns, so the transient starts from the operating point
with the port capacitors at the pattern's mean. Steps are held at 2 ps or
less. ``scripts/eye.tcl`` judges the second pattern period against the bits
that were sent: for each whole-bit delay up to 8 bits and each of 64 sampling
phases in a bit it takes the sampled ones and zeros, and keeps the delay and
phase with the widest opening (least one less greatest zero). ``eye_fraction``
is that opening over the level, the mean of the ones less the mean of the
zeros there, ``eye_level_mv`` the level and ``eye_spread_ps`` the peak-to-peak
spread, folded onto one bit, of the times at which rf_out crosses the middle
of the two means. An inverted waveform reads as ``polarity`` -1 with the same
eye. ``input_fraction`` and ``input_spread_ps`` are the same figures at rf_in.
``tests/eye.test`` checks the pattern, the source and the measurement on a
single pole with a closed-form eye, on edges of unequal speed either way
round, on factors of 2 in amplitude and time, and on short, garbled and
missing waveforms.

3. Device probes
================

The benches find the MOS devices of a cell by the nets on their terminals and
not by their instance names. A drawn cell is simulated from the netlist
extracted from its layout, which is flat, keeps the port order and net names of
the schematic, and numbers the devices anew (``X0``, ``X1``, ...). One
schematic device can also come back as several parallel devices. Each bench
reads the cell netlist that it is given (``$SIGNOFF_NETLIST``) together with
``spice/tma2x2.spice``, joins the continuation lines and lists the MOS devices
of each subcircuit (``scripts/devices.tcl``). Net names are compared without
regard to case.

The roles in ``gain_cell_t1`` and ``gain_cell_t2`` are defined by the nets in
the table below.

.. list-table::
   :header-rows: 1

   * - Role
     - Gate
     - Drain
     - Source
   * - CS
     - ``g``
     - any
     - ``vss``
   * - cascode
     - ``vcas``
     - ``d``
     - any

Drain and source of a MOS device are interchangeable, so a device also matches
with the two exchanged. The extraction names them finger by finger and gives
every other finger the other way round. All devices that match a role are kept. The bench fails when a role matches no
device, and when a MOS line cannot be read, for example one with a count of nets
other than four or a field after the model that is not a parameter.

With parallel devices, the function bench takes the least margin over all of
them, and the lines bench sums ``gm``, ``cgg``, ``cgsol`` and ``cgdol`` over the
CS devices of a cell. The margins bench prints the margin of each MOS device
under ``tma2x2`` and takes the least over the devices that it counts. Each
device of a gain cell must be its CS or its cascode, and is counted. A device of
``bias_gen`` is left out when one of its terminals, drain and source taken either
way round, sits on a net of the rule table at the top of ``benches/margins.tcl``,
which covers the switches, the inverters, the start-up devices and the mirror legs of the trim bits at 0. The
bench fails when a rule matches no device or when a counted device carries less
than 1 uA.

The amplifier benches simulate the netlists extracted from the gain cells, in
which every finger is a device of its own (50 CS and 50 cascode devices in
gain_cell_t1, 25 and 25 in gain_cell_t2). On the schematic netlists the benches
find XM1 as the CS and XM2 as the cascode. Both forms, and hand-written ones
with the devices in other orders, are covered by the Tcl tests in
``tests/devices.test``. On revision 43de6bf, before the external feeds, the
headroom at tt read 124.8 mV on the schematic cells and 124.9 mV on the
extracted ones, on the same lines.

4. CPU time
===========

The table gives the ngspice analysis time (``rusage``, summed over the decks of
one bench run, the trim search included) and the accepted time points of the
bench's transients, from ``signoff sim signoff/tma.toml BENCH --corner C
--samples 0`` on revision ecda392 (the circuits of 1c83adc), with all three
leaf cells extracted. The runs shared the 8 cores with one to ten other
ngspice runs, and the time of a deck grows with the load: the function bench
at tt took 385.7 s beside ten other runs and 155.3 s beside one, with the same
8268 points, and the table gives the second. The
model's points are those of its eight two-tone runs on the model, at 1 ps
steps, and its row is from ``make cards`` on revision 1fbcaa2, the model
that follows code, supply and temperature. The sparam and noise benches run
no transient, and the power bench runs at tt alone. The twotone review bench
took 6903 s at tt on revision 1fbcaa2, 2658 s of it in the four one-tone
runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - tt points
     - ss_cold (s)
     - ss_cold points
     - ff_hot (s)
     - ff_hot points
   * - function
     - 155.3
     - 8268
     - 238.3
     - 8106
     - 233.4
     - 8274
   * - sparam
     - 11.6
     - 0
     - 17.1
     - 0
     - 20.7
     - 0
   * - noise
     - 18.2
     - 0
     - 10.6
     - 0
     - 13.3
     - 0
   * - power
     - 114.4
     - 2148
     - not run
     -
     - not run
     -
   * - startup
     - 158.6
     - 4538
     - 254.1
     - 5027
     - 179.4
     - 4711
   * - model
     - 172.3
     - 710448
     - 170.9
     - about 710,000
     - 168.7
     - about 710,000

The runs chose trim code 10 at tt, 15 at ss_cold and 5 at ff_hot. The whole
``make check`` runs the three cell configurations, ``signoff/tma.toml`` (its
mismatch samples and planted faults) and ``signoff/tma_range.toml`` (24 corners
and 10 mismatch samples at one of them), each held to the release bars. The
clean-clone CI run of revision c88f9dd, on the circuits of this release, took
1709 s (28.5 minutes) of wall time on 8 cores.

5. Crossings
============

``make crossings`` runs the sparam bench once at each of the 120 crossings of
process (tt, ss, ff), VDD (1.14, 1.26 V), temperature (-40, 0, 27, 55, 85 C) and
the resistor and capacitor corners (bcs, wcs each), and the function, noise,
startup, model and power benches at the 48 of them at -40 and 85 C.
``-benches`` takes a comma-separated subset, and the table then leaves the
other benches out. Each bench keeps the source revision it ran on, and the
table names each where they differ. A section of the table gives, for each
process and passive corner, the spread of the gain at 4 GHz at the held code,
its greatest change from 1.14 to 1.26 V at one temperature, the worst ripple
and the least in-band S21, against the aims of a single matrix for a cascade
of two, and the target prints the same lines at its end.
Every crossing trims at its own process and passive corner at 1.2 V and 27 C.
``scripts/crossings.tcl`` writes the configuration into ``build/crossings/``
with the locked limits included, runs ``signoff sim`` on it with ``--samples 0``
and writes "TMA2X2 corner crossings" from the values that signoff leaves. The
configuration is kept out of ``signoff/``, so CI does not run it. Misses and
failed runs are kept in the table, and a failed run also fails the target. On
revision f5b48d3 (first release, 48 crossings) the whole target took
68 min 44 s of wall time at ``JOBS=7``. On revision 001bdc7 the sparam,
function, noise, startup and model benches took 2 h 46 min of wall time at
``JOBS=7`` with one or two other runs beside them, 16.7 CPU hours in all, the
startup bench the longest (72 min of wall time). The power bench was added
after them and run alone at ``-jobs 1`` on revision 1c857f1 (99 min of wall
time), and the table was then written with ``-doc-only`` from both runs. The
margins bench is not in the target. It was run at the 48 crossings at -40 and
85 C with ``signoff sim build/crossings/crossings.toml margins`` on revision
ecda392 (8 min 55 s of wall time at ``-j 6``), and "TMA2X2 design review",
section 4.4, gives its least figures.
