fdbuf_double loop gain, swing and distortion under section loads

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include ../../build/xschem/fdbuf_double.spice
.include ../../build/xschem/cmfb.spice

.param vcmv = {0.18*vdd}
vvcm vcm 0 {vcmv}
vref vdd 0 {vdd}

* buffer alone, series 1 kohm and 100 pF per output as a stand-in load
vfs vdds vdd 0
vcs vddcs vdd 0
ibs ibfs 0 10u
ibcs ibcs 0 10u
vdif vd 0 dc 0 ac 0 sin(0 0 3meg)
einp sinp vcm vd 0 0.5
einn sinn vcm vd 0 -0.5
xfds sinp sinn syp syn sxp sxn scmc ibfs vdds 0 fdbuf_double
xcms syp syn vcm scmc ibcs vddcs 0 cmfb
vips syp sxp dc 0 ac 0.5
vins syn sxn dc 0 ac 0.5 180
iips 0 syp dc 0 ac 0
iins 0 syn dc 0 ac 0 180
rlsp syp slp 1k
clsp slp 0 100p
rlsn syn sln 1k
clsn sln 0 100p
cosp syp 0 2p
cosn syn 0 2p

* highpass section around the buffer at code 16 with 4 kohm units, 500 ohm per side of the source,
* and the lowpass_low_q input as its next stage
vfh vddh vdd 0
vch vddch vdd 0
ibh ibfh 0 10u
ibch ibch 0 10u
rhsp vcm hsp 500
rhsn vcm hsn 500
chap hsp hmp 13.43p
chan hsn hmn 13.43p
chbp hmp hbp 16.53p
chbn hmn hbn 16.53p
rhbp hbp vcm 16k
rhbn hbn vcm 16k
chbp0 hbp 0 52f
chbn0 hbn 0 52f
rhfp hmp hyp 666
rhfn hmn hyn 666
chfp hmp hyp 589f
chfn hmn hyn 589f
chmp hmp 0 370f
chmn hmn 0 370f
chsp hsp 0 130f
chsn hsn 0 130f
chyp hyp 0 240f
chyn hyn 0 240f
rhnp hyp hnp 1998
rhnn hyn hnn 1998
chnp hnp 0 17.21p
chnn hnn 0 17.21p
rhqp hnp hqp 1998
rhqn hnn hqn 1998
chq hqp hqn 20.6p
xfdh hbp hbn hyp hyn hxp hxn hcmc ibfh vddh 0 fdbuf_double
xcmh hyp hyn vcm hcmc ibch vddch 0 cmfb
viph hyp hxp dc 0 ac 0.5
vinh hyn hxn dc 0 ac 0.5 180
iiph 0 hyp dc 0 ac 0
iinh 0 hyn dc 0 ac 0 180

* high-q lowpass section around the buffer, driven only in the transient
vfl vddl vdd 0
vcl vddcl vdd 0
ibl ibfl 0 10u
ibcl ibcl 0 10u
vlsp lsp vcm dc 0 sin(0 0.05 3meg)
vlsn lsn vcm dc 0 sin(0 -0.05 3meg)
rlap lsp lmp 2k
rlan lsn lmn 2k
rlbp lmp lbp 2k
rlbn lmn lbn 2k
clbp lbp 0 6.4p
clbn lbn 0 6.4p
clfp lmp lyp 100p
clfn lmn lyn 100p
clop lyp 0 2p
clon lyn 0 2p
xfdl lbp lbn lyp lyn lxp lxn lcmc ibfl vddl 0 fdbuf_double
xcml lyp lyn vcm lcmc ibcl vddcl 0 cmfb
vipl lyp lxp dc 0 ac 0.5
vinl lyn lxn dc 0 ac 0.5 180
iipl 0 lyp dc 0 ac 0
iinl 0 lyn dc 0 ac 0 180

* both outputs held at ground as at power-up, where the loads must still win over the tails
ibg ibfg 0 10u
ibcg ibcg 0 10u
xfdg vcm vcm gyp gyn gyp gyn gcmc ibfg vdd 0 fdbuf_double
xcmg gyp gyn vcm gcmc ibcg vdd 0 cmfb
vgyp gyp 0 0
vgyn gyn 0 0

.control
set num_threads=1
op
let held_xp_v = v(xfdg.xp)
print held_xp_v
let idd_buf_ua = -i(vfs)*1e6
let idd_cmfb_ua = -i(vcs)*1e6
let out_cm_err_mv = ((v(syp)+v(syn))/2 - v(vcm))*1e3
let tail_vsd_v = v(vdd) - v(xfds.taila)
let cmc_v = v(scmc)
print idd_buf_ua idd_cmfb_ua out_cm_err_mv tail_vsd_v cmc_v
print v(xfds.xp) v(xfds.xn) v(xfds.gp) v(xfds.taila) v(xfds.tailb) v(ibfs)

* differential loop, voltage then current injection
ac dec 20 10 3g
let tv_s = -(v(sxp)-v(sxn))/(v(syp)-v(syn))
let tv_h = -(v(hxp)-v(hxn))/(v(hyp)-v(hyn))
let tv_l = -(v(lxp)-v(lxn))/(v(lyp)-v(lyn))
alter @vips[acmag] = 0
alter @vins[acmag] = 0
alter @viph[acmag] = 0
alter @vinh[acmag] = 0
alter @vipl[acmag] = 0
alter @vinl[acmag] = 0
alter @iips[acmag] = 1
alter @iins[acmag] = 1
alter @iiph[acmag] = 1
alter @iinh[acmag] = 1
alter @iipl[acmag] = 1
alter @iinl[acmag] = 1
ac dec 20 10 3g
let di_s = i(vips)-i(vins)
let di_h = i(viph)-i(vinh)
let di_l = i(vipl)-i(vinl)
let ti_s = di_s/(2-di_s)
let ti_h = di_h/(2-di_h)
let ti_l = di_l/(2-di_l)
let t_s = (ac1.tv_s*ti_s-1)/(ac1.tv_s+ti_s+2)
let t_h = (ac1.tv_h*ti_h-1)/(ac1.tv_h+ti_h+2)
let t_l = (ac1.tv_l*ti_l-1)/(ac1.tv_l+ti_l+2)
let tdb_s = db(t_s)
let tdb_h = db(t_h)
let tdb_l = db(t_l)
let tph_s = 180/pi*cph(t_s)
let tph_h = 180/pi*cph(t_h)
let tph_l = 180/pi*cph(t_l)
meas ac dc_gain_s_db find tdb_s at=10
meas ac dc_gain_h_db find tdb_h at=10
meas ac dc_gain_l_db find tdb_l at=10
meas ac gain3m_h_db find tdb_h at=3e6
meas ac gain3m_l_db find tdb_l at=3e6
meas ac ugf_s when tdb_s=0 fall=1
meas ac ugf_h when tdb_h=0 fall=1
meas ac ugf_l when tdb_l=0 fall=1
meas ac ph_s find tph_s at=ugf_s
meas ac ph_h find tph_h at=ugf_h
meas ac ph_l find tph_l at=ugf_l
let gbw_s_mhz = ugf_s/1e6
let gbw_h_mhz = ugf_h/1e6
let gbw_l_mhz = ugf_l/1e6
let pm_s_deg = 180+ph_s
let pm_h_deg = 180+ph_h
let pm_l_deg = 180+ph_l
print gbw_s_mhz gbw_h_mhz gbw_l_mhz pm_s_deg pm_h_deg pm_l_deg
wrdata tdiff.txt tdb_s tph_s tdb_h tph_h tdb_l tph_l

* common-mode loop, same two injections
alter @iins[acphase] = 0
alter @iinh[acphase] = 0
alter @iinl[acphase] = 0
ac dec 20 10 3g
let ci_s = i(vips)+i(vins)
let ci_h = i(viph)+i(vinh)
let ci_l = i(vipl)+i(vinl)
let cti_s = ci_s/(2-ci_s)
let cti_h = ci_h/(2-ci_h)
let cti_l = ci_l/(2-ci_l)
alter @iips[acmag] = 0
alter @iins[acmag] = 0
alter @iiph[acmag] = 0
alter @iinh[acmag] = 0
alter @iipl[acmag] = 0
alter @iinl[acmag] = 0
alter @vips[acmag] = 0.5
alter @vins[acmag] = 0.5
alter @viph[acmag] = 0.5
alter @vinh[acmag] = 0.5
alter @vipl[acmag] = 0.5
alter @vinl[acmag] = 0.5
alter @vins[acphase] = 0
alter @vinh[acphase] = 0
alter @vinl[acphase] = 0
ac dec 20 10 3g
let ctv_s = -(v(sxp)+v(sxn))/(v(syp)+v(syn))
let ctv_h = -(v(hxp)+v(hxn))/(v(hyp)+v(hyn))
let ctv_l = -(v(lxp)+v(lxn))/(v(lyp)+v(lyn))
let ct_s = (ctv_s*ac3.cti_s-1)/(ctv_s+ac3.cti_s+2)
let ct_h = (ctv_h*ac3.cti_h-1)/(ctv_h+ac3.cti_h+2)
let ct_l = (ctv_l*ac3.cti_l-1)/(ctv_l+ac3.cti_l+2)
let ctdb_s = db(ct_s)
let ctdb_h = db(ct_h)
let ctdb_l = db(ct_l)
let ctph_s = 180/pi*cph(ct_s)
let ctph_h = 180/pi*cph(ct_h)
let ctph_l = 180/pi*cph(ct_l)
meas ac cm_dc_s_db find ctdb_s at=10
meas ac cmugf_s when ctdb_s=0 fall=1
meas ac cmugf_h when ctdb_h=0 fall=1
meas ac cmugf_l when ctdb_l=0 fall=1
meas ac cmph_s find ctph_s at=cmugf_s
meas ac cmph_h find ctph_h at=cmugf_h
meas ac cmph_l find ctph_l at=cmugf_l
let cm_ugf_s_mhz = cmugf_s/1e6
let cm_ugf_h_mhz = cmugf_h/1e6
let cm_ugf_l_mhz = cmugf_l/1e6
let cm_pm_s_deg = 180+cmph_s
let cm_pm_h_deg = 180+cmph_h
let cm_pm_l_deg = 180+cmph_l
print cm_ugf_s_mhz cm_ugf_h_mhz cm_ugf_l_mhz cm_pm_s_deg cm_pm_h_deg cm_pm_l_deg
wrdata tcm.txt ctdb_s ctph_s ctdb_h ctph_h ctdb_l ctph_l

* closed-loop input capacitance of inp and inn
alter @vips[acmag] = 0
alter @vins[acmag] = 0
alter @viph[acmag] = 0
alter @vinh[acmag] = 0
alter @vipl[acmag] = 0
alter @vinl[acmag] = 0
alter @vdif[acmag] = 1
ac lin 3 2.9meg 3.1meg
let cin_ff = imag(i(einp))/(0.5*2*pi*frequency)*(-1e15)
meas ac cin_closed_ff find cin_ff at=3meg

* input-referred noise of the buffer alone as a unity follower
noise v(syp, syn) vdif lin 1 3meg 3meg
let en_nv = inoise_spectrum*1e9
print en_nv

* follower error with one output down at 0.13 v, against the balanced point
dc vdif 0 0.6 0.005
let follow_mv = (v(syp)-v(syn)-v(vd))*1e3
meas dc follow0_mv find follow_mv at=0
meas dc follow_low_mv find follow_mv when v(syn)=0.13
meas dc tail_low_v find v(xfds.taila) when v(syn)=0.13
let swing_err_mv = follow_low_mv-follow0_mv
let tail_low_vsd_v = v(vdd)[0]-tail_low_v
print swing_err_mv tail_low_vsd_v

* third harmonic of the high-q lowpass stand-in at about 370 mVpp differential
option method=gear
tran 2n 6u 2u 2n
let lout = v(lyp)-v(lyn)
linearize lout
* drop the last sample so that the window holds exactly twelve periods
let last = length(lout)-2
let wave = lout[0,last]
let arg1 = 2*pi*3e6*time[0,last]
let fund = mean(wave*sin(arg1))^2+mean(wave*cos(arg1))^2
let third = mean(wave*sin(3*arg1))^2+mean(wave*cos(3*arg1))^2
let hd3_l_dbc = 10*log10(third/fund)
let out_l_vpp = 4*sqrt(fund)
print hd3_l_dbc out_l_vpp
.endc
.end
