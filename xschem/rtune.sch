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
W=2.6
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
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vtune}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=vss}
T {70% of the unit at tt; W set for about 0.55 V of overdrive at tt, which keeps hd3 low and costs range at ss_hot; L = 2 keeps the gate load small} 340 -40 0 0 0.2 0.2 {}
