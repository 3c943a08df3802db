v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -80 0 0 {name=p4 lab=cmc}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {reference diode, unit 4/0.35} 140 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M2
L=0.35
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
T {tail, 3x reference, 15 uA a side keeps the cmc node fast} 500 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=M3
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 30 0 1 {name=l9 lab=cmc}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 940 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 940 0 0 1 {name=l12 lab=tail}
T {16/0.5, long enough to stay saturated at ss, 85 c, 1.62 v and short of vsg so the tail stays saturated at ss, -40 c} 860 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 1 {name=l13 lab=ref}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1300 0 0 1 {name=l16 lab=tail}
T {16/0.5, long enough to stay saturated at ss, 85 c, 1.62 v and short of vsg so the tail stays saturated at ss, -40 c} 1220 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=M5
L=0.5
W=8
nf=2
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
C {lab_pin.sym} 1660 -30 0 1 {name=l17 lab=cmc}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} 1660 30 0 1 {name=l19 lab=sc}
C {lab_pin.sym} 1660 0 0 1 {name=l20 lab=vss}
T {mirror master for the buffer's whole load, 1:4 fast and 1:10.25 at dc, degenerated like it by r3} 1580 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M6
L=0.5
W=8
nf=2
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
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=ref}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=sr}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=vss}
T {keeps the pair drains equal, matched to the cmc diode} 140 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 300 0 0 {name=R1
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 270 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 560 330 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 540 300 0 0 {name=l27 lab=vss}
T {sensing, 200 kohm keeps the output load light} 500 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 300 0 0 {name=R2
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 270 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 920 330 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 900 300 0 0 {name=l30 lab=vss}
T {sensing, 200 kohm keeps the output load light} 860 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 300 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1280 330 0 0 {name=l32 lab=sense}
T {bypass, cancels the sensing pole} 1220 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 300 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1640 330 0 0 {name=l34 lab=sense}
T {bypass, cancels the sensing pole} 1580 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R3
W=1.41
L=85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l35 lab=sc}
C {lab_pin.sym} 2000 330 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l37 lab=vss}
T {0.27 v at 13 uA, like the load resistors in the buffer over their widths} 1940 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R4
W=1.41
L=85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l38 lab=sr}
C {lab_pin.sym} 200 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l40 lab=vss}
T {matches r3, so the pair sees equal drains} 140 500 0 0 0.25 0.25 {}
