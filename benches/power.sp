* TMA2X2 power bench
* ------------------------------------------------------------------
* power.sp   supply power at trim code 8
* ------------------------------------------------------------------

.include spice/tma2x2.spice
.include spice/external.spice

* ------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------

vsupply supply        0 dc {vdd} pwl(0 0 1u {vdd})
lsupply supply        supply_l 1n
rsupply supply_l      vdd 0.2
venable enable_source 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
renable enable_source en 100
vtrim3  trim3_source  0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
rtrim3  trim3_source  trim3 100
vtrim2  trim2_source  0 dc 0
rtrim2  trim2_source  trim2 100
vtrim1  trim1_source  0 dc 0
rtrim1  trim1_source  trim1 100
vtrim0  trim0_source  0 dc 0
rtrim0  trim0_source  trim0 100

* ------------------------------------------------------------------
* Amplifier between 50 ohm ports
* ------------------------------------------------------------------

xdut    rf_in rf_out en trim3 trim2 trim1 trim0 vdd 0 feed_mid feed_out tma2x2
xchoke_mid feed_mid supply 0 external_choke
xchoke_out feed_out supply 0 external_choke
rsource rf_in  0 50
rload   rf_out 0 50

.control
save i(vsupply) v(supply)
tran 2n 4u 0 2n
let power = -1e3 * i(vsupply) * v(supply)
meas tran supply_mw avg power from=3.5u to=4u
rusage all
.endc
.end
