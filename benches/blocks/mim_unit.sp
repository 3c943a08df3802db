cap_mim_m3_1 unit of lowpass_high_q, model value

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param side=21.82

va top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mf=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let model_f = -imag(i(va)) / (2 * pi * 1meg)
print model_f
.endc
.end
