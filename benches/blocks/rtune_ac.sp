rtune unit admittance at 3 MHz for the synthesis model

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include ../../build/xschem/rtune.spice

* the synthesis sizes every branch for a unit of 4 kohm at code 16
.param vcm={0.18*vdd} target=4k

* one unit between two held nodes at vcm, a driven at ac
vt vt 0 1.0
va a 0 dc {vcm} ac 1
vb b 0 dc {vcm}
xunit a b vt 0 rtune

* a copy 1 mV apart reads the small-signal conductance against vtune
vsa sa 0 {vcm + 0.5m}
vsb sb 0 {vcm - 0.5m}
xsmall sa sb vt 0 rtune

.control
set num_threads=1
dc vt 0.6 1.8 1m
let conductance = -i(vsa) / 1m
meas dc vtune_set when conductance=250u
alter vt dc = $&vtune_set

ac lin 1 3meg 3meg
let y11 = -i(va)
let y21 = -i(vb)
let w = 2 * pi * 3meg
let unit_ohm = 1 / real(y11)
let across_f = imag(y21) / w * -1
let end_f = (imag(y11) + imag(y21)) / w
print unit_ohm across_f end_f
.endc
.end
