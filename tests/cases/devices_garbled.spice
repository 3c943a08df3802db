* a netlist cut short inside a subcircuit, for the device test
.subckt reference_copy in out vdd vss
XM1 in in vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 out
