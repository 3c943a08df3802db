.include highpass.spice
.include lowpass_low_q.spice
.include tuning.spice

* lowpass_high_q is drawn: signoff supplies it as a cell, extracted or schematic, and plain runs include it

* the sections with each buffer's drive apart from the net that it drives, and vtune from outside,
* so that the stability bench opens every loop on the same netlist that the filter runs
.subckt aarband_core inp inn hpdp hpdn hpp hpn lpldp lpldn lplp lpln lphdp lphdn outp outn vtune vcm ib_tune ibias vdd vss
* each section's buffer and cmfb share one bias net: their reference diodes (equal sizes, equal
* currents) sit in parallel, so the buffer's tails and the cmfb tail mirror one gate voltage and the
* diodes' and the bias cell's current mismatch no longer has to be carried by the cmfb pair
xbias ibias vcm ib_hp ib_lpl ib_lph ib_hp ib_lpl ib_lph ib_tune vdd vss bias

xhp inp inn hpdp hpdn hpp hpn vtune vcm ib_hp ib_hp vdd vss highpass
xlpl hpp hpn lpldp lpldn lplp lpln vtune vcm ib_lpl ib_lpl vdd vss lowpass_low_q
xlph lplp lpln lphdp lphdn outp outn vtune vcm ib_lph ib_lph vdd vss lowpass_high_q

* estimated wire loads of the shared nets
cwire_vtune vtune vss 200f
cwire_vcm vcm vss 100f
.ends aarband_core

.subckt aarband inp inn outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd vss
xcore inp inn hpp hpn hpp hpn lplp lpln lplp lpln outp outn outp outn vtune vcm ib_tune ibias vdd vss aarband_core
xtuning trim4 trim3 trim2 trim1 trim0 vcm vtune ib_tune vdd vss tuning
.ends aarband
