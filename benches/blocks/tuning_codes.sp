tuning cell at every code: conductance of a unit at rest, for the trim table

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 code=16
.include ../../build/xschem/tuneamp.spice
.include ../../build/xschem/tuneservo.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/rtune.spice
.include ../../spice/tuning.spice

vdd vdd 0 {vdd}
ibench vdd ibias 10u
xbias ibias vcm vdd vdd vdd vdd vdd vdd ib_tune vdd 0 bias

.include ../trim_pins.sp

xtuning trim4 trim3 trim2 trim1 trim0 vcm vtune ib_tune vdd 0 tuning

* unit at rest, as the filter's units sit: both terminals 1 mV apart about vcm
erest_a rest_a 0 vcm 0 1
erest_b rest_b 0 vcm 0 1
vrest_a rest_a probe_a -0.5m
vrest_b probe_b rest_b -0.5m
xrest probe_a probe_b vtune 0 rtune

.control
set num_threads=1
let code = 0
while code < 32
  alterparam code=$&code
  reset
  op
  let g_rest_us = 1e9*i(vrest_a)
  let error_mv = 1e3*(v(xtuning.upper) - v(xtuning.tap))
  echo rest $&code $&g_rest_us $&v(vtune) $&error_mv
  let code = code + 1
end
.endc
.end
