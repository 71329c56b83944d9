* ------------------------------------------------------------------
* passives.spice   lumped coil and choke models
* ------------------------------------------------------------------
* The kit has no inductor model. Both models hold Q = 10 at 4 GHz.
* coil_loss scales the coil series resistance, and a deck that sets it
* to 0 after this file gets lossless coils.

.param coil_loss = 1

* ------------------------------------------------------------------
* Line coil
* ------------------------------------------------------------------
* A series resistor keeps the loss flat over the band, where a shunt
* model would fall to Q = 5 at 8 GHz.

.subckt coil p n l=1n
.param rs = {coil_loss * 2 * 3.14159265 * 4e9 * l / 10}
Lcoil  p     inner  {l}
Rloss  inner n      {rs}
.ends coil

* ------------------------------------------------------------------
* Supply choke
* ------------------------------------------------------------------
* Winding resistance is 0.2 ohm per nH, so the loss that brings Q down
* to 10 sits in a parallel resistor and does not drop the drain DC.

.subckt choke p n l=40n
.param x  = {2 * 3.14159265 * 4e9 * l}
.param rs = {0.2 * l / 1e-9}
.param rp = {(rs * rs + x * x) / (x / 10 - rs)}
Lchoke p     inner  {l}
Rwire  inner n      {rs}
Rcore  p     n      {rp}
.ends choke
