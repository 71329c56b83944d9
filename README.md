# TMA2X2

TMA2X2 is a 2x2 tapered matrix distributed amplifier, a hard IP gain block for the post-amplifier of an optical-link receiver. It is built in IHP SG13G2 with sg13_lv MOS on a 1.2 V supply and gives 12 dB of flat gain from 0.5 to 8 GHz between 50 ohm ports. Two tiers of two cascode gain cells share a 50 ohm input line, a tapered interstage line and a tapered output line, all lumped ladders of coils and cap_cmim. A constant-gm bias generator with a 4-bit current trim sets the gain, and the trim code is chosen once per process corner at 1.2 V and 27 C.

This release is the whole amplifier at transistor level. The leaf cells are xschem schematics (bias_gen with estimated wire loads), the levels above them are SPICE, and every locked row has its bench at the three sign-off corners. The two gain cells are drawn in Magic and signed off on their own, while the amplifier rows still simulate their schematics. The layout of bias_gen, the Verilog-A model and the datasheet are not built yet. The open items are listed in `signoff/pending`.

## 1. Block diagram

```
 rf_in -||-- Lg/2 --+-- Lg --+-- Lg ---+-- Lg/2 -- Rg -- vb1        input line, 50 ohm
       20 pF        |                  |
                   T1a                T1b                           tier 1, DC-coupled gates
                    |                  |
 vdd -- Rd ---------+- Li1 ---+- Li2 --+- Li2/2 -+- Ri ------ vdd   interstage, 100 then 50 ohm
                  mid1       tap     mid2        +- 80 nH --- vdd
                              |        |
                             Cc       Cc
                              |        |
                             T2a      T2b                           tier 2, AC-coupled gates
                              |        |
                 (open) ------+- Lo1 --+- Lo2 -+-||-- rf_out        output line, 100 then 50 ohm
                             Rsh      Rsh      |  20 pF
                            out1     out2    40 nH -- vdd
 bias_gen: en, trim[3:0] -> vb1, vb2 (rhigh to the tier-2 gates), vcas
```

The tier-1 drains sit on separate nodes from the tier-2a gate because a drain and a gate together overfill one 100 ohm node. Rg and Ri are rsil in series with rppd. Rd (rsil, about 350 ohm) damps reverse waves at the open end of the interstage line, and the shunts Rsh (rsil at out1, rppd at out2) damp the open-ended output line.

## 2. Pins

The IP has the following pins.

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | 50 ohm input, AC-coupled |
| rf_out | out | 50 ohm output, AC-coupled |
| en | in | CMOS level, 1 = on, weak pull-down inside |
| trim[3:0] | in | CMOS level, binary code of the bias current, trim[3] the MSB, held static |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |

en and trim must be driven. A floating en leaves the amplifier off.

## 3. Results at typical

The table gives the figures at tt, 1.2 V and 27 C. Each comes from the sign-off run of this release (`make signoff`, configuration `signoff/tma.toml`), on the schematic cells with estimated wire loads, not on an extracted layout or the model. The trim procedure chose code 6.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Gain at 4 GHz, S21 | 11.90 dB | 11 to 13 dB | sparam |
| Gain of a 4 GHz tone after power-up | 11.85 dB | 11 to 13 dB | function |
| Ripple, 0.5 to 8 GHz | 0.52 dB | 1.5 dB or less | sparam |
| Highest S11, 0.5 to 8 GHz | -13.2 dB | below -7 dB | sparam |
| Highest S22, 0.5 to 8 GHz | -12.2 dB at 1.55 GHz | below -7 dB | sparam |
| Lowest Rollett K, 0.1 to 20 GHz | 376 | above 1 | sparam |
| Highest abs(Delta), 0.1 to 20 GHz | 0.58 | below 1 | sparam |
| Mean noise figure, 0.5 to 8 GHz | 4.91 dB | 7 dB or less | noise |
| Supply power at code 8 | 24.4 mW | 40 mW or less | power |
| Bias settled after the supply ramp | 1.17 us | 5 us or less | startup |
| Bias settled after enable | 1.68 us | 5 us or less | startup |
| Least Vds - Vdsat in the cells | 128 mV | 0 mV or more | function |

At ss_cold and ff_hot every locked row is met as well (worst cases: gain at 4 GHz 11.40 dB at ss_cold, ripple 1.18 dB at ff_hot, S22 -11.9 dB at ss_cold, noise figure 5.43 dB at ff_hot, headroom 42 mV at ss_cold), and the ten mismatch samples at typical give 11.69 to 12.13 dB at 4 GHz with the typical code held. The project's own configuration `signoff/tma_drift.toml` holds the ripple at 1.20 dB or less with the 27 C code held from -40 to 85 C and over the resistor corners. `doc/design_review.rst` gives the runs behind the design choices and `doc/benches.rst` describes the benches.

## 4. Set-up and use

The project needs GNU make, Tcl 8.6, ngspice 45, xschem 3.4.7, Magic, KLayout and netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. The run of `signoff/tma.toml` in this release ends on SIGNOFF OPEN, with every open item in `signoff/pending`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tt` | netlists the leaf cells from xschem and runs the main bench (function) at typical |
| `make check` | netlists, draws the gain cells, runs the Tcl tests (last line 'N passed, N failed'), runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`; this is the test command that CI calls |

`.ci/run` installs the Debian packages that it uses and then calls `make check`. Other targets are `make crossings` (sparam, function, noise and startup once at each of the 48 crossings of process, supply, temperature and passive corners, outside CI, written into `doc/crossings.rst`), `make layout` (the gain cells' GDS in `build/layout/`), `make review` (trim table, line phases and gain equation, device margins, gate resistance) and `make sweep` (S-parameters from -40 to 85 C at a held code).

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells gain_cell_t1, gain_cell_t2 and bias_gen |
| `layout/` | Magic scripts of gain_cell_t1 (55.0 by 74.5 um) and gain_cell_t2 (40.0 by 59.0 um), which pass their own values to the drawing procedure in `layout/gain_cell.tcl`, shared by both, and write into `build/layout/` (`make layout`) |
| `spice/` | coil and choke models, the three lines and the top level tma2x2 |
| `benches/` | function, sparam and noise (Tcl command benches), power and startup (ngspice decks), review benches |
| `scripts/` | netlisting, the trim procedure, ngspice runs and RF measurements |
| `tests/` | Tcl tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | design review, benches, drawn gain cells and their gate resistance, notes on design failures |
