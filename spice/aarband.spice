.include highpass.spice
.include lowpass_low_q.spice
.include lowpass_high_q.spice
.include tuning.spice

.subckt aarband inp inn outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd vss
xbias ibias vcm ib_hp ib_lpl ib_lph ib_cm_hp ib_cm_lpl ib_cm_lph ib_tune vdd vss bias
xtuning trim4 trim3 trim2 trim1 trim0 vcm vtune ib_tune vdd vss tuning

xhp inp inn hpp hpn vtune vcm ib_hp ib_cm_hp vdd vss highpass
xlpl hpp hpn lplp lpln vtune vcm ib_lpl ib_cm_lpl vdd vss lowpass_low_q
xlph lplp lpln outp outn vtune vcm ib_lph ib_cm_lph vdd vss lowpass_high_q

* estimated wire loads of the shared nets
cwire_vtune vtune vss 200f
cwire_vcm vcm vss 100f
.ends aarband
