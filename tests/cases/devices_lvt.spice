* copy of a current reference with one lvt pfet, for the device test
.subckt reference_copy in out vdd vss
XM1 in in vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
+ sa=0 sb=0 sd=0 mult=1 m=1
XR1 out mid vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1
XR2 mid vss vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Xload out vss load
cwire out vss 20f
.ends reference_copy

.subckt load a b
XM3 a a b b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends load
