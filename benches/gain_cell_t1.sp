* gain_cell_t1 transconductance at 4 GHz
* ------------------------------------------------------------------
* gain_cell_t1.sp   cell alone, reference-biased gate, 50 ohm paths
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Gate bias from a reference device at the cell's 6 mA
* ------------------------------------------------------------------

iref    vdd    gref  6m
xmref   gref   gref  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50  m=1
cref    gref   0     1n
vdd     vdd    0     dc {vdd}

* ------------------------------------------------------------------
* Cell: gate through 50 ohm, drain to 1.3 V through 50 ohm
* ------------------------------------------------------------------

vsignal source gref  dc 0 ac 1
rsource source g     50
xdut    d      g     vcas  0  gain_cell_t1
vcas    vcas   0     dc {vdd}
vsense  drain  d     dc 0
rdrain  supply drain 50
vdrain  supply 0     dc 1.3

.control
op
let drain_ma = 1e3 * i(vsense)
let drain_v = v(d)
print drain_ma drain_v
ac lin 1 4e9 4e9
let gm_ms = 1e3 * mag(i(vsense) / v(g))
print gm_ms
rusage all
.endc
.end
