tuning start-up from the supply ramp

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 code=16
.include ../../build/xschem/tuneamp.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/rtune.spice
.include ../../spice/tuning.spice

* supply and bench current ramp together, as in the function testbench
vdd vdd 0 pwl(0 0 10u {vdd})
ibench vdd ibias pwl(0 0 10u 10u)
rbench vdd ibias 20meg
xbias ibias vcm vdd vdd vdd vdd vdd vdd ib_tune vdd 0 bias

.include ../trim_pins.sp

vsense vdd vdd_tuning 0
vbias ib_tune ib_tuning 0
xtuning trim4 trim3 trim2 trim1 trim0 vcm vtune ib_tuning vdd_tuning 0 tuning
cgates vtune 0 7p

.control
set num_threads=1
save v(vtune) v(vcm) v(xtuning.upper) v(xtuning.tap) v(xtuning.middle) v(xtuning.xbridge.top) i(vsense) i(vbias)
tran 20n 40u 0 20n
let last = length(time) - 1
let vtune_v = v(vtune)[last]
let bridge_error_mv = (v(xtuning.upper)[last] - v(xtuning.tap)[last])*1e3
let middle_error_mv = (v(xtuning.middle)[last] - v(vcm)[last])*1e3
let idd_tuning_ua = i(vsense)[last]*1e6
let ib_tune_ua = -i(vbias)[last]*1e6

* settled once vtune stays within 5 mV and the middle within 2 mV
let vtune_off = abs(v(vtune) - vtune_v)
let middle_off = abs(v(xtuning.middle) - v(vcm))
meas tran vtune_settle when vtune_off=5m cross=last
meas tran middle_settle when middle_off=2m cross=last
meas tran vtune_peak_v max v(vtune)
let tuning_settle_us = max(vtune_settle, middle_settle)*1e6
print vtune_v vtune_peak_v bridge_error_mv middle_error_mv idd_tuning_ua ib_tune_ua tuning_settle_us
.endc
.end
