* tma_core Rg termination at its pin
* ------------------------------------------------------------------
* tma_core.sp   core alone, the input line's end at code 8
* ------------------------------------------------------------------
* The impedance into the rg pin holds Rg, its bank and the Metal4 route
* to the vb1 bank, which set the input line's loss at the low end of the
* band. The coil pins go to their DC levels through 1 Mohm, and the
* drain and termination pins stay unpowered, so the cells draw no
* current.

* ------------------------------------------------------------------
* Supply and code 8
* ------------------------------------------------------------------

vdd       vdd      0  dc {vdd}
venable   en       0  dc {vdd}
vtrim3    trim[3]  0  dc {vdd}
vtrim2    trim[2]  0  dc 0
vtrim1    trim[1]  0  dc 0
vtrim0    trim[0]  0  dc 0

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------

xdut cin_top input g1a tap_in g1b rg mid1 rd cc_a mid2 cc_b ri ri_strap rd_strap
+ out1 sh1 out2 sh2 sh1_strap sh2_strap cout_plate cout_top
+ en trim[3] trim[2] trim[1] trim[0] vdd 0 tma_core

* Input line pins to Rg's DC level, the rest to ground
rg1a      g1a      rg   1meg
rgtap     tap_in   rg   1meg
rg1b      g1b      rg   1meg
rcin      cin_top  0    1meg
rinput    input    0    1meg
rmid1     mid1     0    1meg
rrd       rd       0    1meg
rcca      cc_a     0    1meg
rmid2     mid2     0    1meg
rccb      cc_b     0    1meg
rri       ri       0    1meg
rout1     out1     0    1meg
rsh1      sh1      0    1meg
rout2     out2     0    1meg
rsh2      sh2      0    1meg
rplate    cout_plate 0  1meg
rcout     cout_top 0    1meg
vristrap  ri_strap  0   dc {vdd}
vrdstrap  rd_strap  0   dc {vdd}
vsh1strap sh1_strap 0   dc {vdd}
vsh2strap sh2_strap 0   dc {vdd}

* ------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------

iprobe    0        rg   dc 0 ac 1

.control
op
let vb1_v = v(rg)
print vb1_v
ac lin 1 0.5e9 0.5e9
let rg_low_ohm = real(v(rg))
print rg_low_ohm
ac lin 1 4e9 4e9
let rg_4g_ohm = real(v(rg))
print rg_4g_ohm
rusage all
.endc
.end
