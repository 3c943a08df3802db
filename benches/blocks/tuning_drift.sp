tuning cell drift over temperature and supply at fixed codes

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

* one of the replica's two series branches at the replica's own terminal voltages
ecopy_a copy_a 0 xtuning.xbridge.arm 0 1
ecopy_b copy_b 0 xtuning.xbridge.lower 0 1
vcopy copy_a copy_top 0
xcopy1 copy_top copy_middle vtune 0 rtune
xcopy2 copy_middle copy_b vtune 0 rtune

.control
set num_threads=1
foreach code 2 16 29
  alterparam code=$code
  reset
  foreach supply 1.62 1.8 1.98
    alter vdd dc=$supply
    foreach celsius -40 0 27 60 85
      option temp=$celsius
      op
      let g_rest_us = 1e9*i(vrest_a)
      let v_rep = v(xtuning.xbridge.arm) - v(xtuning.xbridge.lower)
      let i_rep = 2*i(vcopy)
      let g_rep_us = 1e6*i_rep/v_rep
      let span = v(xtuning.xbridge.top) - v(xtuning.bottom)
      let arm_top = (v(xtuning.xbridge.top) - v(xtuning.xbridge.arm))/i_rep
      let arm_bottom = (v(xtuning.xbridge.lower) - v(xtuning.bottom))/i_rep
      let arm = (arm_top + arm_bottom)/2
      let r_rep = v_rep/i_rep
      let s_mv_pct = 10*span*arm*r_rep/((2*arm + r_rep)*(2*arm + r_rep))
      let error_mv = 1e3*(v(xtuning.upper) - v(xtuning.tap))
      let middle_mv = 1e3*(v(xtuning.middle) - v(vcm))
      let shift_mv = 1e3*(v(xtuning.upper) - v(xtuning.xbridge.arm))
      let headroom = v(vdd) - v(vtune)
      echo drift $code $supply $celsius $&g_rest_us $&g_rep_us $&v(vtune) $&headroom $&span $&s_mv_pct $&error_mv $&middle_mv $&shift_mv
      * saturation margin, vds less vdsat, of the reference's current paths
      let margin_m9 = abs(@m.xtuning.xservo.xservo.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtuning.xservo.xservo.xm9.msky130_fd_pr__pfet_01v8[vdsat])
      let margin_m11 = @m.xtuning.xservo.xservo.xm11.msky130_fd_pr__nfet_01v8[vds] - @m.xtuning.xservo.xservo.xm11.msky130_fd_pr__nfet_01v8[vdsat]
      let margin_m13 = abs(@m.xtuning.xservo.xservo.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtuning.xservo.xservo.xm13.msky130_fd_pr__pfet_01v8[vdsat])
      let margin_m19 = abs(@m.xtuning.xservo.xservo.xm19.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtuning.xservo.xservo.xm19.msky130_fd_pr__pfet_01v8[vdsat])
      let margin_m15 = @m.xtuning.xservo.xservo.xm15.msky130_fd_pr__nfet_01v8[vds] - @m.xtuning.xservo.xservo.xm15.msky130_fd_pr__nfet_01v8[vdsat]
      echo reference $code $supply $celsius $&v(xtuning.xservo.xservo.d) $&v(xtuning.xservo.xservo.e) $&v(xtuning.xservo.xservo.g) $&v(xtuning.xservo.xservo.sink) $&margin_m9 $&margin_m11 $&margin_m13 $&margin_m19 $&margin_m15
    end
  end
end
.endc
.end
