middle loop gain at the follower gate by double injection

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

* loop opened at vtune: servo output on x, bridge and filter gates on y
xservo upper tap vy bottom ib_tune vdd 0 tuning_servo
xbridge trim4 trim3 trim2 trim1 trim0 vy upper tap middle drive bottom vdd 0 tuning_bridge
xmiddle vcm middle dx ib_tune vdd 0 tuneamp
vinj drive dx dc 0 ac 1
iinj 0 dx dc 0 ac 0
* the filter's 46 rtune units on vtune, their terminals on a copy of vcm
erest rest 0 vcm 0 1
xunit0 rest rest vy 0 rtune
xunit1 rest rest vy 0 rtune
xunit2 rest rest vy 0 rtune
xunit3 rest rest vy 0 rtune
xunit4 rest rest vy 0 rtune
xunit5 rest rest vy 0 rtune
xunit6 rest rest vy 0 rtune
xunit7 rest rest vy 0 rtune
xunit8 rest rest vy 0 rtune
xunit9 rest rest vy 0 rtune
xunit10 rest rest vy 0 rtune
xunit11 rest rest vy 0 rtune
xunit12 rest rest vy 0 rtune
xunit13 rest rest vy 0 rtune
xunit14 rest rest vy 0 rtune
xunit15 rest rest vy 0 rtune
xunit16 rest rest vy 0 rtune
xunit17 rest rest vy 0 rtune
xunit18 rest rest vy 0 rtune
xunit19 rest rest vy 0 rtune
xunit20 rest rest vy 0 rtune
xunit21 rest rest vy 0 rtune
xunit22 rest rest vy 0 rtune
xunit23 rest rest vy 0 rtune
xunit24 rest rest vy 0 rtune
xunit25 rest rest vy 0 rtune
xunit26 rest rest vy 0 rtune
xunit27 rest rest vy 0 rtune
xunit28 rest rest vy 0 rtune
xunit29 rest rest vy 0 rtune
xunit30 rest rest vy 0 rtune
xunit31 rest rest vy 0 rtune
xunit32 rest rest vy 0 rtune
xunit33 rest rest vy 0 rtune
xunit34 rest rest vy 0 rtune
xunit35 rest rest vy 0 rtune
xunit36 rest rest vy 0 rtune
xunit37 rest rest vy 0 rtune
xunit38 rest rest vy 0 rtune
xunit39 rest rest vy 0 rtune
xunit40 rest rest vy 0 rtune
xunit41 rest rest vy 0 rtune
xunit42 rest rest vy 0 rtune
xunit43 rest rest vy 0 rtune
xunit44 rest rest vy 0 rtune
xunit45 rest rest vy 0 rtune
cwire vy 0 200f

.control
set num_threads=1
op
let vtune_v = v(vy)
let bridge_error_mv = (v(upper) - v(tap))*1e3
let middle_error_mv = (v(middle) - v(vcm))*1e3
print vtune_v bridge_error_mv middle_error_mv

ac dec 40 100 1g
let tv = -v(dx)/v(drive)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
let iy = -i(vinj)
let ti = (1 - iy)/iy
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac middle_dc_gain_db find tdb at=10
meas ac middle_ugf_hz when tdb=0 fall=1
meas ac middle_phase find tph at=middle_ugf_hz
let middle_pm_deg = 180 + middle_phase
print middle_dc_gain_db middle_ugf_hz middle_pm_deg
.endc
.end
