# Lines review bench lost its nodes with the buildable feeds

## 1. Failure

The lines review bench of `make review` stopped with "no such device or model name r.xdut.xin.xl2.rloss". Once that was mended it stopped again, because `write` found no vector `xdut.feed_mid`.

## 2. Run

`signoff sim signoff/tma.toml lines --corner tt --samples 0` on revision ecda392, with all three leaf cells extracted. The bench had not run since the feeds of revision c7cb0c4.

## 3. Cause

The feeds and returns of revision c7cb0c4 made the second element of the input line a wire (`xin.xl2`, no `rloss`) and put wires between the line nodes and the cell pins, so the line nodes became `g1a_line`, `mid1_line` and so on. feed_mid became a pin of `tma2x2`, which the bench reaches at the top level, not inside `xdut`. The bench still named the nodes and coils of the first release.

## 4. Fix

Revision 6140c42 probes the line nodes, takes `feed_mid` at the top level, leaves the input wire out of the coil paths and the section table, and checks the lossless run on `xin.xl1`. The bench then ran at tt (S21 12.50 dB with the coil loss, 13.73 dB without, on revision 6140c42). `make review` is not part of CI, so nothing caught the break. The benches of `make check` were not affected.
