v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=vtune}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {ru 13.3 kohm, 30% of the unit at tt; wide for matching} 20 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=vss}
T {W sets the range: vtune 1.49 V at code 29 at ss, 85 C, 1.62 V, high passives; L = 2 gives 8 um2 of gate for threshold matching between replica and signal units and a long channel whose square law the replica relies on, at some 70 fF of gate} 340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=a}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l10 lab=b}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=gate}
T {equal halves hold the gate on the mean of a and b; bottom plates on the gate, so their 3 fF each to substrate lands on no filter node} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2
W=0.35
L=800
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l12 lab=vtune}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=vss}
T {about 0.78 Mohm, 0.34 us with the two halves: the gate follows within 8% at 3 MHz} 1020 -40 0 0 0.2 0.2 {}
