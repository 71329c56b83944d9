# Two-tone transient stopped on the drawn bias generator

## 1. Failure

The first two-tone run on the transistors at tt stopped 7 ps after its start with "Timestep too small", at the trim sources, and wrote no waveform. The same deck on the behavioural model ran to the end.

## 2. Run

`signoff sim signoff/tma.toml twotone --corner tt`, with the tolerances that the model's runs use (reltol 1e-6, abstol 1e-15 A, vntol 1 nV) and the time step held at 1 ps, on the circuits of revision 854aaa2, which are those of the first release. All three leaf cells were extracted. The fix is in revision 21d9026, and the intercept after it is from the same command on that revision. These figures are from revisions earlier than this release.

## 3. Cause

The tolerances were set for the model, whose few nodes meet them easily. On the transistors the run cut its step to 1.25e-24 s at the first few picoseconds. The extracted bias_gen alone holds 508 devices, and an abstol a thousand times below ngspice's default of 1e-12 A is more than the run could meet there. The cause was not traced to one device.

## 4. Fix

The transistor bench runs at reltol 1e-5 with ngspice's default abstol and vntol (`benches/twotone.tcl`), and the time step stays at 1 ps, so no interpolation enters the Fourier window. At -25 dBm a tone the third-order products are about 42 dB below the tones, and the run at tt then gave IIP3 of -4.07 dBm, with the products falling 2.94 and 2.95 dB/dB over the 1 dB and 3 dB steps.
