tuning start-up from the supply ramp

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 code=16
.include ../../build/xschem/tuneamp.spice
.include ../../build/xschem/tuneservo.spice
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
* the filter's 46 rtune units on vtune, their terminals on a copy of vcm
erest rest 0 vcm 0 1
xunit0 rest rest vtune 0 rtune
xunit1 rest rest vtune 0 rtune
xunit2 rest rest vtune 0 rtune
xunit3 rest rest vtune 0 rtune
xunit4 rest rest vtune 0 rtune
xunit5 rest rest vtune 0 rtune
xunit6 rest rest vtune 0 rtune
xunit7 rest rest vtune 0 rtune
xunit8 rest rest vtune 0 rtune
xunit9 rest rest vtune 0 rtune
xunit10 rest rest vtune 0 rtune
xunit11 rest rest vtune 0 rtune
xunit12 rest rest vtune 0 rtune
xunit13 rest rest vtune 0 rtune
xunit14 rest rest vtune 0 rtune
xunit15 rest rest vtune 0 rtune
xunit16 rest rest vtune 0 rtune
xunit17 rest rest vtune 0 rtune
xunit18 rest rest vtune 0 rtune
xunit19 rest rest vtune 0 rtune
xunit20 rest rest vtune 0 rtune
xunit21 rest rest vtune 0 rtune
xunit22 rest rest vtune 0 rtune
xunit23 rest rest vtune 0 rtune
xunit24 rest rest vtune 0 rtune
xunit25 rest rest vtune 0 rtune
xunit26 rest rest vtune 0 rtune
xunit27 rest rest vtune 0 rtune
xunit28 rest rest vtune 0 rtune
xunit29 rest rest vtune 0 rtune
xunit30 rest rest vtune 0 rtune
xunit31 rest rest vtune 0 rtune
xunit32 rest rest vtune 0 rtune
xunit33 rest rest vtune 0 rtune
xunit34 rest rest vtune 0 rtune
xunit35 rest rest vtune 0 rtune
xunit36 rest rest vtune 0 rtune
xunit37 rest rest vtune 0 rtune
xunit38 rest rest vtune 0 rtune
xunit39 rest rest vtune 0 rtune
xunit40 rest rest vtune 0 rtune
xunit41 rest rest vtune 0 rtune
xunit42 rest rest vtune 0 rtune
xunit43 rest rest vtune 0 rtune
xunit44 rest rest vtune 0 rtune
xunit45 rest rest vtune 0 rtune
cwire vtune 0 200f

.control
set num_threads=1
save v(vtune) v(vcm) v(xtuning.upper) v(xtuning.tap) v(xtuning.middle) v(xtuning.xbridge.top) i(vsense) i(vbias)
tran 20n 60u 0 20n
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
