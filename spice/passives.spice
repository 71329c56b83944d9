* ------------------------------------------------------------------
* passives.spice   coil and wire models
* ------------------------------------------------------------------
* The kit has no inductor model. coil_loss scales the coil series
* resistance, and a deck that sets it to 0 after this file gets
* lossless coils.

.param coil_loss = 1

* ------------------------------------------------------------------
* Line coil
* ------------------------------------------------------------------
* Q = 10 at 4 GHz through a series resistor, which keeps the loss flat
* over the band where a shunt model would fall to Q = 5 at 8 GHz. c is
* the spiral's capacitance to substrate, half at each end.

.subckt coil p n vss l=1n c=0
.param rs = {coil_loss * 2 * 3.14159265 * 4e9 * l / 10}
Lcoil  p     inner  {l}
Rloss  inner n      {rs}
xcp    p     vss    cparasitic  c={c / 2}
xcn    n     vss    cparasitic  c={c / 2}
.ends coil

* ------------------------------------------------------------------
* Wire
* ------------------------------------------------------------------
* Series resistance and inductance of a route, with its capacitance to
* substrate half at each end.

.subckt wire a b vss r=0.01 l=1p c=0
Rwire  a     inner  {r}
Lwire  inner b      {l}
xca    a     vss    cparasitic  c={c / 2}
xcb    b     vss    cparasitic  c={c / 2}
.ends wire
