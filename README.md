# TMA2X2

TMA2X2 is a 2x2 tapered matrix distributed amplifier, a hard IP gain block for the post-amplifier of an optical-link receiver. It is built in IHP SG13G2 with sg13_lv MOS on a 1.2 V supply and gives 12 dB of flat gain from 0.5 to 8 GHz between 50 ohm ports. Two tiers of two cascode gain cells share a 50 ohm input line, a tapered interstage line and a tapered output line, all lumped ladders of coils and cap_cmim. A constant-gm bias generator with a 4-bit current trim sets the gain, and the trim code is chosen once per process corner at 1.2 V and 27 C.

This release is the whole amplifier at transistor level, closed over the specified supply and temperature range, with its behavioural model and its datasheet ("TMA2X2 datasheet"). The two gain cells and bias_gen are drawn in Magic, and every amplifier bench simulates the netlists extracted from their layouts. The levels above the cells are SPICE. Each line coil carries the capacitance to substrate of its TopMetal2 spiral, both feeds are external chokes behind pins of their own with their pads and bond wires in every bench, and every wire that carries RF current carries its resistance and inductance, estimated from a floorplan of the core ("TMA2X2 core floorplan"). The model is written in Verilog-A, compiled by OpenVAF and loaded into ngspice. One parameter set at each sign-off corner, fitted from runs of bias_gen and of each extracted cell alone, follows the trim code, the supply and the temperature, within 0.102 dB of the transistors' gain at 4 GHz at the points it was not fitted at. The whole core (cells, bias generator, line capacitors, terminations, gate resistors, port capacitors, decoupling and the wires between them) is drawn and signed off on its own, but the amplifier's benches do not use it yet. Drawing it found two parts of the benches' top level that can't be built as written, the supply damping rppd (under the kit's shortest rppd) and the cmim supply banks (together over the kit's MIM area per chip); the drawn core has buildable replacements, which the benches will take with it. `signoff/pending` holds five rows of the project's own: with the drawn gate resistance of the cells, which the signed-off benches leave out, the tone gain at the weakest crossing falls to 10.99 dB, under its floor of 11 dB; three parts of the drawn core are not done (the amplifier's benches on the extracted core, its wire resistance, and its crossings); and the crossings have not run the present model.

## 1. Block diagram

```
 rf_in -- Lp -||-- Lg -+- Lg --+-- Lg --+-- Lg/2 -- Rg -- rg_bank -- vb1    input line, 50 ohm
            60 pF      |                |
                      T1a              T1b                                   tier 1, DC-coupled gates
                       |                |
 rd_bank -- Rd --------+- Li1 ---+- Li2 -+- Li2/2 -+- Ri -- ri_bank -- vdd    interstage, 100 then 50 ohm
                     mid1       tap    mid2        +----------------- feed_mid (external choke)
                                 |      |
                                Cc     Cc
                                 |      |
                                T2a    T2b                                   tier 2, AC-coupled gates
                                 |      |
                    (open) ------+- Lo1 -+- Lo2 -+- Lo3 -+-||-- Lp -- rf_out  output line, 100 then 50 ohm
                                Rsh     Rsh      |         60 pF
                               out1    out2      +----------------- feed_out (external choke)
 bias_gen: en, trim[3:0] -> vb1, vb2 (rhigh to the tier-2 gates), vcas
```

The tier-1 drains sit on separate nodes from the tier-2a gate because a drain and a gate together overfill one 100 ohm node. Rg and Ri are rsil in series with rppd, Rd damps reverse waves at the open end of the interstage line, and the shunts Rsh damp the open-ended output line. Every termination and shunt returns to a cmim bank of its own beside it (rg_bank, ri_bank and the others), which a damped strap ties to vb1 or to the supply ring. The two feed pins take external chokes to the supply: feed_mid brings the tier-1 drain current to the interstage line, and feed_out the tier-2 drain current to the output line. The bottom plates of the port capacitors load nodes of their own, which the port coils Lp and Lo3 make part of the lines. Every coil is a TopMetal2 spiral outside the drawn core, and its capacitance to substrate is part of its line node.

bias_gen is a beta multiplier in moderate inversion (K = 8, its resistor 85 percent rsil and the rest rppd) whose pbias drives a base leg of 26 LSB and four binary legs switched at their gates, into one replica (CS and cascode) for vb1 and one for vb2. A 57 kohm feed-forward resistor cancels the rise of the bias current with VDD. vcas comes from VDD through an RC filter, and a clamp holds it near vb1 plus one sense Vgs where VDD would otherwise take the replica cascodes out of saturation. The cascodes of the cells and of their replicas are wider than their CS devices (1.25 times in tier 1, twice in tier 2) to leave the CS drain headroom at ss, 85 C and 1.14 V.

## 2. Pins

The IP has the following pins.

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | 50 ohm input, AC-coupled |
| rf_out | out | 50 ohm output, AC-coupled |
| feed_mid | supply | interstage feed, an external 1 uH choke to the supply |
| feed_out | supply | output drain feed, an external 1 uH choke to the supply |
| en | in | CMOS level, 1 = on, weak pull-down inside |
| trim[3:0] | in | CMOS level, binary code of the bias current, trim[3] the MSB, held static |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |

en and trim must be driven. A floating en leaves the amplifier off. Each feed pin reaches its choke through a pad, a bond wire and a land at the choke end, which are part of the lines' tuning. The figures below need a bond wire of 1 nH and a land of 60 fF, as in every bench, and some shorter bond wires and smaller lands fail the ripple limit ("TMA2X2 datasheet", section 4).

## 3. Results

The table gives the figures at tt, 1.2 V and 27 C, and the worst of each over the three sign-off corners and the crossings of process, supply, temperature and passive corners: 120 crossings for the sparam bench (-40, 0, 27, 55 and 85 C) and 48 for the other benches (-40 and 85 C). The tt figures come from `signoff sim signoff/tma.toml BENCH --corner tt` on revision ecda392 (the eye bench on dc1bbc8), and the crossings from `make crossings` on revision 001bdc7, the power bench on revision 1c857f1, with the same circuits ("TMA2X2 corner crossings"). The model rows come from `make cards` on revision 1fbcaa2 at the three sign-off corners alone, because the crossings ran an earlier model. Every figure is from ngspice on the extracted layouts of all three leaf cells, with the coils' capacitance, the feed pins' pads, bond wires and external chokes, and the estimated resistance, inductance and capacitance of the wires between the cells, except the model rows. The trim procedure chose code 10 at tt.

| Figure | tt | Worst (where) | Limit | Bench |
|---|---|---|---|---|
| Gain at 4 GHz, S21 | 12.50 dB | 11.08 dB (ss, 1.14 V, 85 C, res bcs, cap wcs); 12.87 dB (ss, 1.26 V, 0 C, res bcs, cap wcs) | 11 to 13 dB | sparam |
| Gain of a 4 GHz tone after power-up | 12.44 dB | 11.01 dB (ss, 1.14 V, 85 C, res bcs, cap wcs); 12.64 dB | 11 to 13 dB | function |
| Ripple, 0.5 to 8 GHz | 0.76 dB | 1.48 dB (ff, 1.26 V, 27 C, res and cap bcs) | 1.5 dB or less | sparam |
| Highest S11, 0.5 to 8 GHz | -14.1 dB | -11.1 dB (ss, 1.26 V, -40 C, res bcs, cap wcs) | below -7 dB | sparam |
| Highest S22, 0.5 to 8 GHz | -14.1 dB at 1 GHz | -10.6 dB (tt, 1.14 V, -40 C, res bcs, cap wcs) | below -7 dB | sparam |
| Lowest Rollett K, 0.1 to 20 GHz | 93 | 76 (ff, 1.26 V, 85 C, res wcs, cap bcs) | above 1 | sparam |
| Highest abs(Delta), 0.1 to 20 GHz | 0.931 | 0.936 (ff, 1.26 V, -40 C, res bcs, cap wcs) | below 1 | sparam |
| Mean noise figure, 0.5 to 8 GHz | 4.97 dB | 6.08 dB (ss, 1.14 V, 85 C, res bcs, cap wcs) | 7 dB or less | noise |
| Supply power at code 8 | 23.9 mW | 34.1 mW (ss, 1.26 V, 85 C, res bcs), where no limit applies | 40 mW or less, at tt | power |
| Supply power at the trimmed code | 25.3 mW at code 10 | 35.1 mW (ss, 1.26 V, 85 C, res bcs, cap wcs, code 9) | | power |
| Bias settled after the supply ramp | 0.56 us | 3.32 us (ss, 1.14 V, -40 C, res bcs, cap wcs) | 5 us or less | startup |
| Bias settled after enable | 1.73 us | 3.50 us (ss, 1.14 V, -40 C, res bcs, cap wcs) | 5 us or less | startup |
| Least Vds - Vdsat in the cells | 116.3 mV | 12.7 mV (ss, 1.14 V, 85 C, res bcs, cap wcs) | 0 mV or more | function |
| Model S21 minus transistor S21 at 4 GHz, magnitude | 0.015 dB | 0.076 dB (ss_cold); 0.102 dB at the points the card was not fitted at (ss_cold at 85 C) | 0.5 dB or less | model |
| IIP3 of the model at 4 GHz, stretch row | -5.92 dBm | -6.33 dBm (ss_cold) | -12 dBm or better | model |
| Group delay spread, 0.5 to 8 GHz | 57.8 ps | 73.7 ps (ff, 1.14 V, -40 C, res bcs, cap wcs) | aim 60 ps at tt | sparam |
| Low -3 dB corner, from S21 at 4 GHz | 21.8 MHz | 27.7 MHz (ss, 1.26 V, 0 C, res and cap bcs) | | sparam |
| Lowest S21, 0.5 to 8 GHz | 12.02 dB | 10.35 dB (ss, 1.14 V, 85 C, res and cap bcs) | aim 11 dB | sparam |
| Eye of a 10 Gb/s PRBS7, opening over level | 0.78 | tt only | | eye (review) |

Every locked row is met at the three sign-off corners and at every crossing where its bench ran, and `make check` ends SIGNOFF PASS on every configuration. The tone gain stands 0.01 dB above its floor at ss, 1.14 V, 85 C with res bcs and cap wcs, and the gate_resistance review bench, with the drawn gate resistance of the cells, puts it at 10.99 dB there, which `signoff/pending` lists. The ripple stands 0.02 dB inside its limit at ff, 1.26 V, 27 C with res and cap bcs. The aims that a cascade of two matrices sets for the single matrix are not reached: over the crossings the gain at 4 GHz spans 11.08 to 12.87 dB against 11.3 to 12.7 dB, the worst ripple of each process and passive corner is 1.08 to 1.48 dB against 1.0 dB, and from 1.14 to 1.26 V the gain moves 0.39 to 0.60 dB at tt and ff and up to 1.09 dB at ss with res bcs, against 0.3 dB. "TMA2X2 datasheet" gives the rest: mismatch, the configurations and planted faults (section 12), and what is not verified (section 13). "TMA2X2 design review" gives the runs behind the design choices, "TMA2X2 benches" describes the benches, and the drawn cells and the floorplan of the core have documents of their own ("TMA2X2 drawn gain cells", "TMA2X2 drawn bias generator", "TMA2X2 core floorplan").

## 4. Set-up and use

The project needs GNU make, Tcl 8.6, ngspice 45, OpenVAF, xschem 3.4.7, Magic, KLayout and netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. `make check` runs `signoff run --release` on every configuration, which also fails on any open item, and in this release each ends SIGNOFF PASS.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tt` | netlists the leaf cells from xschem, draws them, compiles the model and runs the main bench (function) at typical on the extracted cells |
| `make check` | netlists, draws the cells, compiles the model, runs the Tcl tests (last line 'N passed, N failed'), runs `signoff run --release` on each configuration in `signoff/` and prints `signoff/pending`; this is the test command that CI calls |

`.ci/run` installs the Debian packages that it uses and then calls `make check`. Other targets, all outside CI, are:

| Command | What it does |
|---|---|
| `make model` | compiles the Verilog-A model into `build/model/` with OpenVAF (also part of `make check`) |
| `make cards` | runs the model bench at tt, ss_cold and ff_hot and copies its parameter sets into `model/` |
| `make datasheet` | runs `signoff sim` on the sparam, noise and codes benches at tt, ss_cold and ff_hot, on the sparam bench over temperature and supply at tt on the model and eye benches at tt, and draws the curves of "TMA2X2 datasheet" into `doc/` with gnuplot, which it installs from the Debian package gnuplot-nox where it is missing |
| `make crossings` | sparam once at each of the 120 crossings of process, supply (1.14, 1.26 V), temperature (-40, 0, 27, 55, 85 C) and passive corners, and function, noise, startup, model and power at the 48 of them at -40 and 85 C, written into "TMA2X2 corner crossings" with the drift of the gain at a held code for each process and passive corner |
| `make layout` | the GDS of the drawn cells and of the drawn core in `build/layout/` |
| `make pictures` | the PNG of each drawn cell and of the core in `doc/`, rendered from its GDS by KLayout |
| `make review` | trim table, line phases and gain equation, device margins, gate resistance, the two-tone intercept of the transistors and the eye of a 10 Gb/s PRBS7 at tt (about an hour and a half, most of it the two-tone runs) |
| `make sweep` | S-parameters from -40 to 85 C at a held code |

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells gain_cell_t1, gain_cell_t2 and bias_gen |
| `layout/` | Magic scripts of gain_cell_t1 (55.0 by 74.5 um) and gain_cell_t2 (40.0 by 59.0 um), which pass their own values to the drawing procedure in `layout/gain_cell.tcl`, shared by both, `layout/bias_gen.tcl` of bias_gen (194.9 by 195.4 um), which draws its replicas with the procedures of `layout/gain_cell.tcl`, and `layout/tma_core.tcl` of the whole core (957.4 by 992.8 um), which places the three drawn cells and draws its passives with the procedures of `layout/core_parts.tcl`; all write into `build/layout/` (`make layout`) |
| `spice/` | coil and wire models, the three lines, the top level tma2x2, the pads, bond wires and external chokes of the feed pins that every bench adds (`spice/external.spice`), and the netlist of the drawn core (`spice/tma_core.spice`) |
| `model/` | the Verilog-A gain cell and bias generator of the behavioural model, and its parameter sets at tt, ss_cold and ff_hot (generated by `make cards`) |
| `benches/` | function, sparam, noise, power and model (Tcl command benches), startup (an ngspice deck), review benches (the transistors' two-tone intercept and the eye among them), and the benches of the drawn cells and core alone (gain_cell_t1, gain_cell_t2, bias_gen, tma_core) |
| `scripts/` | coil, wire and cmim plate parasitics from the kit's metal stack (`scripts/parasitics.tcl`), netlisting, the trim procedure, ngspice runs, RF measurements, the model's parameter fits (`scripts/model.tcl`), the two-tone intercept (`scripts/twotone.tcl`), the PRBS7 pattern and the eye measurement (`scripts/eye.tcl`), the loop break of the bias_gen bench, the EXTBlock and nSD that KLayout adds to the rppd and rhigh resistors of bias_gen and the core (`scripts/extblock.py`), the pictures of the drawn cells (`scripts/render_layout.py`, `make pictures`, KLayout), and the datasheet curves (`scripts/datasheet.tcl` with the gnuplot scripts in `doc/plots/`, `make datasheet`) |
| `tests/` | Tcl tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` (startup_gate and t2_cs_fingers in the circuits, cs_source_strap and rg_bank_tie in the layout) |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, benches, crossings table (generated), drawn gain cells and their gate resistance, drawn bias generator, core floorplan and wire loads, pictures of the drawn cells (generated), datasheet curves (generated), notes on design failures |
