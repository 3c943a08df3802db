fdbuf open loop and output impedance under a section load, for the synthesis model

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include ../../build/xschem/fdbuf.spice
.include ../../build/xschem/cmfb.spice
.include ../../build/xschem/bias.spice

vdd vdd 0 {vdd}
ibench vdd ibias 10u
* the buffer and its cmfb share one bias net, as in the filter
xbias ibias vcm vdd vdd ib_buf vdd vdd ib_buf vdd vdd 0 bias

* inputs at vcm, driven differentially in the first run
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* the feedback pins follow the outputs at DC and are held still at AC, which opens the loop
xbuf inp inn fbp fbn outp outn cmc ib_buf vdd 0 fdbuf
xcm outp outn vcm cmc ib_buf vdd 0 cmfb
lfbp outp fbp 1g
lfbn outn fbn 1g
cfbp fbp 0 1
cfbn fbn 0 1

* output current sensed into the load, and injected at the outputs in the second run
vsensep outp loadp dc 0
vsensen outn loadn dc 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0 180

* lowpass_high_q around the outputs: c1 to its middle node, r1 to the held input, r2 and c2, next stage and wire
cwirep loadp 0 50f
cwiren loadn 0 50f
cnextp loadp 0 2p
cnextn loadn 0 2p
c1p loadp midp 130p
c1n loadn midn 130p
r1p midp vcm 1.33k
r1n midn vcm 1.33k
r2p midp plusp 2.67k
r2n midn plusn 2.67k
c2 plusp plusn 2.2p

.control
set num_threads=1
op
let out_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let vcm_v = v(vcm)
print vcm_v out_cm_mv

* gain from the inputs, then the output impedance of one side with the inputs held
ac dec 40 100 1g
let vside = (v(outp) - v(outn))/2
let iside = (i(vsensep) - i(vsensen))/2
alter vinp acmag = 0
alter vinn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 100 1g
let zout = (v(outp) - v(outn))/2/(1 - (i(vsensep) - i(vsensen))/2)
let gain = (ac1.vside + zout*ac1.iside)/0.5
wrdata fdbuf_open.data gain zout

let gain_db = db(gain)
let zout_ohm = mag(zout)
meas ac dc_gain_db find gain_db at=100
meas ac gain_3meg_db find gain_db at=3meg
meas ac zout_100_ohm find zout_ohm at=100
meas ac zout_3meg_ohm find zout_ohm at=3meg
let gbw_3meg_mhz = 3*10^(gain_3meg_db/20)
print gbw_3meg_mhz
.endc
.end
