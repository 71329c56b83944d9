* TMA2X2 start-up bench
* ------------------------------------------------------------------
* startup.sp   bias start-up from the supply ramp and from enable
* ------------------------------------------------------------------

.include spice/tma2x2.spice
.include spice/external.spice

* ------------------------------------------------------------------
* Supply and enable ramp together, en falls at 8 us and rises at 10 us,
* then floats from 17 us
* ------------------------------------------------------------------

vsupply supply        0 dc {vdd} pwl(0 0 1u {vdd})
lsupply supply        supply_l 1n
rsupply supply_l      vdd 0.2
venable enable_source 0 dc {vdd} pwl(0 0 1u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd})
renable enable_source enable_drive 100

* The driver lets go of en at 17 us, so the pin floats on its pull-down
vrelease release 0 dc 1 pwl(0 1 17u 1 17.001u 0)
srelease enable_drive en release 0 release_switch
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vtrim3  trim3_source  0 dc {vdd} pwl(0 0 1u {vdd})
rtrim3  trim3_source  trim3 100
vtrim2  trim2_source  0 dc 0
rtrim2  trim2_source  trim2 100
vtrim1  trim1_source  0 dc 0
rtrim1  trim1_source  trim1 100
vtrim0  trim0_source  0 dc 0
rtrim0  trim0_source  trim0 100

xdut    rf_in rf_out en trim3 trim2 trim1 trim0 vdd 0 feed_mid feed_out tma2x2
xchoke_mid feed_mid supply 0 external_choke
xchoke_out feed_out supply 0 external_choke
rsource rf_in  0 50
rload   rf_out 0 50

* ------------------------------------------------------------------
* Conducting state of the beta multiplier, for the operating point
* ------------------------------------------------------------------

.nodeset v(xdut.xbias.nbias)=0.7 v(xdut.xbias.pbias)={vdd-0.65}

.control
op
let current = -i(vsupply)
let nbias = v(xdut.xbias.nbias)
let pbias = v(xdut.xbias.pbias)
echo "startup: operating point at $&current A, nbias $&nbias V, pbias $&pbias V"
set conducting = "$&current"

save i(vsupply)
tran 5n 20u 0 5n
let current = -i(vsupply)
meas tran ramp_final_a   avg current from=7.5u  to=8u
meas tran enable_final_a avg current from=16.5u to=17u
meas tran idle_a         avg current from=9.5u  to=10u
meas tran float_a        avg current from=19.5u to=20u

* Last point outside 2 percent of the final current, after each edge
let outside = abs(current - ramp_final_a) gt 0.02 * abs(ramp_final_a)
let late = outside * (time ge 1e-6) * (time le 8e-6) * time
let supply_settle = vecmax(late) - 1e-6
let outside = abs(current - enable_final_a) gt 0.02 * abs(enable_final_a)
let late = outside * (time ge 10.001e-6) * (time le 17e-6) * time
let enable_settle = vecmax(late) - 10.001e-6

let conducting = $conducting
let ramp_error = abs(ramp_final_a - conducting) / conducting
let enable_error = abs(enable_final_a - conducting) / conducting
let idle_ua = 1e6 * idle_a
echo "idle_ua = $&idle_ua"
let float_ua = 1e6 * float_a
echo "float_ua = $&float_ua"
* A dead multiplier in the op as well would make every error small, so
* the conducting point must also carry at least 5 mA.
if conducting ge 5e-3 and ramp_error le 0.05 and enable_error le 0.05
  let supply_settle_us = 1e6 * (supply_settle ge 0) * supply_settle
  let enable_settle_us = 1e6 * (enable_settle ge 0) * enable_settle
  echo "supply_settle_us = $&supply_settle_us"
  echo "enable_settle_us = $&enable_settle_us"
else
  echo "startup: the operating point carries under 5 mA, or the current after the ramp or after enable is more than 5 percent off it, so no settle time is given"
end
rusage all
.endc
.end
