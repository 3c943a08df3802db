rtune unit, bootstrapped and plain, between the highpass a node and output

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 code=16

* the runner writes this copy of build/xschem/rtune.spice with the MIM bottom-plate
* capacitance to substrate added on the gate node, which the kit's model leaves out
.include ../../build/work-rtune/rtune_bench.spice

* unit before bootstrapping, gate straight on vtune
.param wplain=2.6
.subckt rtune_plain a b vtune vss
xres b a vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
xfet a vtune b vss sky130_fd_pr__nfet_01v8 L=2 W={wplain} nf=1 ad={wplain*0.29} as={wplain*0.29}
+ pd={2*(wplain+0.29)} ps={2*(wplain+0.29)} nrd={0.29/wplain} nrs={0.29/wplain} sa=0 sb=0 sd=0 mult=1
.ends rtune_plain

* operating point
* the servo holds the replica at ratio(code) times one ru, with the bridge's 0.38 V
* span shared between the replica and two arms of ru/6
.param vcm={0.18*vdd}
.param tap={(296 - code)/380}
.param ratio={(1 - tap)/((tap - 0.5)/3)}
.param vreplica={0.38*3/(3 + ratio)}
vratio nratio 0 {ratio}
vspan nspan 0 {vreplica}

* highpass drive
* out at vcm + amp, a = out (1 - j x) with x = 1/(w c2 r2) of the highpass (12.19 pF, 16 kohm)
.param amp=0.159 fsig=3meg
.param lag={1/(2*3.14159265*fsig*12.19p*16k)}
.param amp_a={amp*sqrt(1 + lag*lag)} phase_a={-57.2957795*atan(lag)}

vt vt 0 1.0

* replica and its reference ru
vrep_top rep_top 0 {vcm + vreplica/2}
vref_top ref_top 0 {vcm + vreplica/2}
vrep_bottom rep_bottom 0 {vcm - vreplica/2}
xreplica rep_top rep_bottom vt 0 rtune
xref rep_bottom ref_top 0 sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1

* small-signal conductance at rest
vss_a ss_a 0 {vcm + 0.5m}
vss_b ss_b 0 {vcm - 0.5m}
xsmall ss_a ss_b vt 0 rtune

* units under test
vboot_a boot_a 0 dc {vcm} ac 1 sin({vcm} {amp_a} {fsig} 0 0 {phase_a})
vboot_b boot_b 0 dc {vcm} ac 1 sin({vcm} {amp} {fsig} 0 0 0)
xboot boot_a boot_b vt 0 rtune
vplain_a plain_a 0 dc {vcm} sin({vcm} {amp_a} {fsig} 0 0 {phase_a})
vplain_b plain_b 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 0)
xplain plain_a plain_b vt 0 rtune_plain

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* vtune where the replica balances
dc vt 0 2.0 1m
let span = v(nspan)
let target = v(nratio) * (-i(vref_top)) / span
let error = -i(vrep_top) / span - target
let gsmall = -i(vss_a) / 1m
let gref = -i(vref_top) / span
meas dc vtune_set when error=0
meas dc gref_s find gref at=0.5
meas dc target_s find target at=0.5
let vt_sweep = v(vt)
wrdata rtune_unit_dc.data gsmall gref
alter vt dc = $&vtune_set
print vtune_set target_s gref_s

* follow ratio at fsig, both terminals moved together
op
let gsmall_op = -i(vss_a) / 1m
let vov_rest = @m.xsmall.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xsmall.xm1.msky130_fd_pr__nfet_01v8[vth]
print gsmall_op vov_rest
ac lin 1 3meg 3meg
let follow = v(xboot.gate)
let follow_mag = mag(follow)
let follow_deg = 180/pi*cph(follow)
let residual = mag(1 - follow)
print follow_mag follow_deg residual

* harmonics, 20 periods to settle and 10 to read
save i(vboot_a) i(vplain_a) v(xboot.gate) v(boot_a) v(boot_b)
tran 0.25n 10u 6.666667u 0.25n
wrdata rtune_unit_tran.data i(vboot_a) i(vplain_a) v(xboot.gate) v(boot_a) v(boot_b)
.endc

.end
