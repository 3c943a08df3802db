tuning cell at chosen codes: rest overdrive of a unit, vtune headroom and bridge error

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
erest_a rest_a 0 vcm 0 1
erest_b rest_b 0 vcm 0 1
vrest_a rest_a probe_a -0.5m
vrest_b probe_b rest_b -0.5m
xrest probe_a probe_b vtune 0 rtune

.control
set num_threads=1
foreach code 0 2 4 6 16 27 29 31
  alterparam code=$code
  reset
  op
  let vov = @m.xrest.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xrest.xm1.msky130_fd_pr__nfet_01v8[vth]
  let head = v(vdd) - v(vtune)
  let err = 1e3*(v(xtuning.upper) - v(xtuning.tap))
  echo over $code $&vov $&head $&err $&v(vtune)
end
.endc
.end
