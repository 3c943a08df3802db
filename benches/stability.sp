aarband stability: each buffer's differential and common-mode loop and the tuning loop, opened at their outputs
.include ../spice/aarband.spice
.param code=16
.include source.sp
vdd vdd 0 dc {vdd}
ibench vdd ibias dc 10u
vsig sig 0 dc 0

* the filter rebuilt from its cells, so that every loop can be opened where its amplifier drives
* each opening is a 0 V source from the load side (y) to the amplifier side (x) and a current source into y
* the fb pins and the cmfb sense sit on the load side, with the real network, next stage and load
xbias ibias vcm ib_hp ib_lpl ib_lph ib_cm_hp ib_cm_lpl ib_cm_lph ib_tune vdd 0 bias

* tuning
xbridge trim4 trim3 trim2 trim1 trim0 vtune upper tap middle drive vdd 0 tuning_bridge
xmiddle vcm middle dx ib_tune vdd 0 tuneamp
vmn drive dx dc 0 ac 0
imn 0 drive dc 0 ac 0
xservo upper tap vtx ib_tune vdd 0 tuning_servo
vtn vtune vtx dc 0 ac 0
itn 0 vtune dc 0 ac 0
cwire_vtune vtune 0 200f
cwire_vcm vcm 0 100f

* highpass
xhpnet inp inn hbp hbn hyp hyn vtune vcm 0 hp_network
xhpbuf hbp hbn hyp hyn hxp hxn hcmc ib_hp vdd 0 fdbuf
xhpcm hyp hyn vcm hcmc ib_cm_hp vdd 0 cmfb
vhpp hyp hxp dc 0 ac 0
vhpn hyn hxn dc 0 ac 0
ihpp 0 hyp dc 0 ac 0
ihpn 0 hyn dc 0 ac 0
cwire_hyp hyp 0 50f
cwire_hyn hyn 0 50f

* lowpass_low_q
xlplnet hyp hyn lbp lbn lyp lyn vtune vcm 0 lpl_network
xlplbuf lbp lbn lyp lyn lxp lxn lcmc ib_lpl vdd 0 fdbuf
xlplcm lyp lyn vcm lcmc ib_cm_lpl vdd 0 cmfb
vlplp lyp lxp dc 0 ac 0
vlpln lyn lxn dc 0 ac 0
ilplp 0 lyp dc 0 ac 0
ilpln 0 lyn dc 0 ac 0
cwire_lyp lyp 0 50f
cwire_lyn lyn 0 50f

* lowpass_high_q and the next stage
xlphnet lyp lyn qbp qbn outp outn vtune vcm 0 lph_network
xlphbuf qbp qbn outp outn qxp qxn qcmc ib_lph vdd 0 fdbuf
xlphcm outp outn vcm qcmc ib_cm_lph vdd 0 cmfb
vlphp outp qxp dc 0 ac 0
vlphn outn qxn dc 0 ac 0
ilphp 0 outp dc 0 ac 0
ilphn 0 outn dc 0 ac 0
cwire_outp outp 0 50f
cwire_outn outn 0 50f
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
let vtune_rest = v(vtune)
print vtune_rest

* highpass, differential then common mode
alter vhpp acmag = 0.5
alter vhpn acmag = 0.5
alter vhpn acphase = 180
ac dec 20 100 3g
let tv = -(v(hxp) - v(hxn)) / (v(hyp) - v(hyn))
alter vhpp acmag = 0
alter vhpn acmag = 0
alter ihpp acmag = 1
alter ihpn acmag = 1
alter ihpn acphase = 180
ac dec 20 100 3g
let ti = (i(vhpp) - i(vhpn)) / (2 - i(vhpp) + i(vhpn))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata highpass.data t
alter ihpn acphase = 0
ac dec 20 100 3g
let ti = (i(vhpp) + i(vhpn)) / (2 - i(vhpp) - i(vhpn))
alter ihpp acmag = 0
alter ihpn acmag = 0
alter vhpp acmag = 0.5
alter vhpn acmag = 0.5
alter vhpn acphase = 0
ac dec 20 100 3g
let tv = -(v(hxp) + v(hxn)) / (v(hyp) + v(hyn))
let t = (tv * ac3.ti - 1) / (tv + ac3.ti + 2)
wrdata highpass_cm.data t
alter vhpp acmag = 0
alter vhpn acmag = 0

* lowpass_low_q
alter vlplp acmag = 0.5
alter vlpln acmag = 0.5
alter vlpln acphase = 180
ac dec 20 100 3g
let tv = -(v(lxp) - v(lxn)) / (v(lyp) - v(lyn))
alter vlplp acmag = 0
alter vlpln acmag = 0
alter ilplp acmag = 1
alter ilpln acmag = 1
alter ilpln acphase = 180
ac dec 20 100 3g
let ti = (i(vlplp) - i(vlpln)) / (2 - i(vlplp) + i(vlpln))
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
wrdata lowpass_low_q.data t
alter ilpln acphase = 0
ac dec 20 100 3g
let ti = (i(vlplp) + i(vlpln)) / (2 - i(vlplp) - i(vlpln))
alter ilplp acmag = 0
alter ilpln acmag = 0
alter vlplp acmag = 0.5
alter vlpln acmag = 0.5
alter vlpln acphase = 0
ac dec 20 100 3g
let tv = -(v(lxp) + v(lxn)) / (v(lyp) + v(lyn))
let t = (tv * ac7.ti - 1) / (tv + ac7.ti + 2)
wrdata lowpass_low_q_cm.data t
alter vlplp acmag = 0
alter vlpln acmag = 0

* lowpass_high_q
alter vlphp acmag = 0.5
alter vlphn acmag = 0.5
alter vlphn acphase = 180
ac dec 20 100 3g
let tv = -(v(qxp) - v(qxn)) / (v(outp) - v(outn))
alter vlphp acmag = 0
alter vlphn acmag = 0
alter ilphp acmag = 1
alter ilphn acmag = 1
alter ilphn acphase = 180
ac dec 20 100 3g
let ti = (i(vlphp) - i(vlphn)) / (2 - i(vlphp) + i(vlphn))
let t = (ac9.tv * ti - 1) / (ac9.tv + ti + 2)
wrdata lowpass_high_q.data t
alter ilphn acphase = 0
ac dec 20 100 3g
let ti = (i(vlphp) + i(vlphn)) / (2 - i(vlphp) - i(vlphn))
alter ilphp acmag = 0
alter ilphn acmag = 0
alter vlphp acmag = 0.5
alter vlphn acmag = 0.5
alter vlphn acphase = 0
ac dec 20 100 3g
let tv = -(v(qxp) + v(qxn)) / (v(outp) + v(outn))
let t = (tv * ac11.ti - 1) / (tv + ac11.ti + 2)
wrdata lowpass_high_q_cm.data t
alter vlphp acmag = 0
alter vlphn acmag = 0

* tuning
alter vtn acmag = 1
ac dec 20 1 3g
let tv = -v(vtx) / v(vtune)
alter vtn acmag = 0
alter itn acmag = 1
ac dec 20 1 3g
let ti = i(vtn) / (1 - i(vtn))
let t = (ac13.tv * ti - 1) / (ac13.tv + ti + 2)
wrdata tuning.data t
alter itn acmag = 0

* middle of the bridge
alter vmn acmag = 1
ac dec 20 1 3g
let tv = -v(dx) / v(drive)
alter vmn acmag = 0
alter imn acmag = 1
ac dec 20 1 3g
let ti = i(vmn) / (1 - i(vmn))
let t = (ac15.tv * ti - 1) / (ac15.tv + ti + 2)
wrdata bridge_middle.data t
.endc
.end
