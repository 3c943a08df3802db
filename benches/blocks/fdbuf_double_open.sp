fdbuf_double open loop, output impedance, input capacitance and noise under the highpass section load

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include ../../build/xschem/fdbuf_double.spice
.include ../../build/xschem/cmfb.spice
.include ../../build/xschem/bias.spice

* the buffer's own supply source reads its current apart from the bias and cmfb
vdd vdd 0 {vdd}
vbuf vddbuf vdd 0
ibench vdd ibias 10u
* the buffer and its cmfb share one bias net, as in the filter
xbias ibias vcm vdd vdd ib_buf vdd vdd ib_buf vdd vdd 0 bias

* inputs at vcm, driven differentially in the first run
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* the feedback pins follow the outputs at DC and are held still at AC, which opens the loop
xbuf inp inn fbp fbn outp outn cmc ib_buf vddbuf 0 fdbuf_double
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

* highpass network at code 16 with 4 kohm units: r1 six in parallel to the middle node, c1 to the
* 500 ohm source, c2 and r2 (four in series) to vcm; unit parasitics of 98 fF across and 32 fF an end
.subckt hpload out vcm
cwire out 0 50f
r1 out mid 666 noisy=0
cr1 out mid 589f
cr1out out 0 190f
cr1mid mid 0 190f
cwiremid mid 0 20f
cbottom1 mid 0 160f
c1 mid src 13.43p
cbottom2 src 0 130f
rsource src vcm 500 noisy=0
c2 mid buf 16.53p
cwirebuf buf 0 20f
cr2buf buf 0 32f
r2 buf vcm 16k noisy=0
cr2 buf vcm 25f

* lowpass_low_q input: r1 two in parallel, c1 to its output taken as still, r2 and its c2 as seen from one side
rnext1 out next 1998 noisy=0
cnext1 next 0 17.21p
rnext2 next nextbuf 1998 noisy=0
cnext2 nextbuf 0 41.25p
.ends hpload

xloadp loadp vcm hpload
xloadn loadn vcm hpload

* a second copy closed as a follower into the same load, for the input capacitance and the noise; the
* load resistors are noiseless, so the noise is the buffer's own
vfol vddfol vdd 0
ibenchf vdd ibiasf 10u
xbiasf ibiasf vcmf vdd vdd ibf_buf vdd vdd ibf_cm vdd vdd 0 bias
vdif vd 0 dc 0 ac 1
einp finp vcmf vd 0 0.5
einn finn vcmf vd 0 -0.5
xfol finp finn foutp foutn foutp foutn fcmc ibf_buf vddfol 0 fdbuf_double
xcmf foutp foutn vcmf fcmc ibf_cm vdd 0 cmfb
xfloadp foutp vcmf hpload
xfloadn foutn vcmf hpload

.control
set num_threads=1
op
let out_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let vcm_v = v(vcm)
let idd_buf_ua = -i(vbuf)*1e6
let tail_vsd_v = v(vdd) - v(xbuf.taila)
print vcm_v out_cm_mv idd_buf_ua tail_vsd_v

* gain from the inputs, then the output impedance of one side with the inputs held
ac dec 40 100 1g
let vside = (v(outp) - v(outn))/2
let iside = (i(vsensep) - i(vsensen))/2
let cin = imag(i(einp))/(0.5*2*pi*frequency)*(-1e15)
alter vinp acmag = 0
alter vinn acmag = 0
alter vdif acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 100 1g
let zout = (v(outp) - v(outn))/2/(1 - (i(vsensep) - i(vsensen))/2)
let gain = (ac1.vside + zout*ac1.iside)/0.5
wrdata fdbuf_double_open.data gain zout

* the loaded gain, closed at unity as a plain follower into the same load
let loaded = ac1.vside/0.5
let gain_db = db(gain)
let loaded_db = db(loaded)
let loaded_deg = 180/pi*cph(loaded)
let zout_ohm = mag(zout)
let cin_ff = ac1.cin
meas ac dc_gain_db find loaded_db at=100
meas ac gain_3meg_db find loaded_db at=3meg
meas ac ugf_hz when loaded_db=0 fall=1
meas ac phase_ugf_deg find loaded_deg at=ugf_hz
meas ac zout_100_ohm find zout_ohm at=100
meas ac zout_3meg_ohm find zout_ohm at=3meg
meas ac cin_3meg_ff find cin_ff at=3meg
let gbw_3meg_mhz = 3*10^(gain_3meg_db/20)
let ugf_mhz = ugf_hz/1e6
let pm_follower_deg = 180 + phase_ugf_deg
print gbw_3meg_mhz ugf_mhz pm_follower_deg

* input-referred noise of the follower at 3 MHz
noise v(foutp, foutn) vdif lin 1 3meg 3meg
let noise_3meg_nv = inoise_spectrum*1e9
print noise_3meg_nv
.endc
.end
