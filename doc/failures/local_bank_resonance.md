# Local decoupling ringing with its strap

## 1. Failure

With each termination and drain shunt returned to a local cmim bank of about 5 pF, tied to the supply ring by a plain TopMetal2 strap, S21 at tt rose to a peak near 2.5 GHz, 1 dB above its neighbours, and S22 reached -7.6 dB there. The ripple from 0.5 to 8 GHz was 4.0 dB, against 3.0 dB with the same lines and no local banks.

## 2. Run

Scratch `signoff sim signoff/tma.toml sparam --corner tt --samples 0` on a working tree between revisions a36f0eb and c7cb0c4, never committed, before the straps were damped, with the three leaf cells extracted and the lines not yet retuned. S21 and S22 were read from the sweep at 0.1 to 20 GHz. The fix is in revision c7cb0c4. Every figure in this note is from the extracted cells, on circuits earlier than this release.

## 3. Cause

A bank and the inductance of its strap form a parallel resonance at the bank's node. The drain-shunt banks of 5 pF on straps of 0.66 to 0.85 nH resonate at 1/(2 pi sqrt(0.85 nH x 5 pF)) = 2.4 GHz with a Q of about 15, so the return of each shunt floats near 2.5 GHz.

## 4. Fix

Each strap carries an rsil of about sqrt(L/C) in series, which takes the Q to about 1, and the banks are 10 to 20 pF. The resonance is gone from the same run (ripple 3.0 dB before retuning, S22 -10.0 dB), and the lines were then retuned with the banks in place. The returns carry tens of uA of DC, so the damping resistors drop no useful voltage.
