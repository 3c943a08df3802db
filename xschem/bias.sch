v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vcm}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ib_hp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib_lpl}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ib_lph}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib_cm_hp}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib_cm_lpl}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ib_cm_lph}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=ib_tune}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=8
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=foot0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {cascode, both gates on ibias as in the diode stack} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
L=4
W=2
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
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=foot0}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {long foot sets 10 uA per stack and matches the stacks} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3
L=1
W=8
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
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=ib_hp}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=foot1}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4
L=4
W=2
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
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=foot1}
C {lab_pin.sym} 320 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5
L=1
W=8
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
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=ib_lpl}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=foot2}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6
L=4
W=2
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
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=foot2}
C {lab_pin.sym} 620 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7
L=1
W=8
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
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=ib_lph}
C {lab_pin.sym} 920 30 0 0 {name=l26 lab=foot3}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8
L=4
W=2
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
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=foot3}
C {lab_pin.sym} 920 230 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9
L=1
W=8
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
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=ib_cm_hp}
C {lab_pin.sym} 1220 30 0 0 {name=l34 lab=foot4}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10
L=4
W=2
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
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=foot4}
C {lab_pin.sym} 1220 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M11
L=1
W=8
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
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=ib_cm_lpl}
C {lab_pin.sym} 1520 30 0 0 {name=l42 lab=foot5}
C {lab_pin.sym} 1480 0 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12
L=4
W=2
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
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=foot5}
C {lab_pin.sym} 1520 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M13
L=1
W=8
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
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=ib_cm_lph}
C {lab_pin.sym} 1820 30 0 0 {name=l50 lab=foot6}
C {lab_pin.sym} 1780 0 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M14
L=4
W=2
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
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=foot6}
C {lab_pin.sym} 1820 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M15
L=1
W=3.2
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
C {lab_pin.sym} 2120 -30 0 0 {name=l57 lab=ib_tune}
C {lab_pin.sym} 2120 30 0 0 {name=l58 lab=foot7}
C {lab_pin.sym} 2080 0 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 2120 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M16
L=10
W=2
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
T {ib_tune sinks 4 uA, 2 uA into each tuneamp diode; the foot keeps the stack's width} 2140 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=foot7}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
T {every stack copies the diode stack, so each output sinks the bench current} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=div1}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=vss}
T {identical 16 kohm units, vcm = 2/11 vdd at 10 uA} 20 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R2
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l68 lab=div1}
C {lab_pin.sym} 200 630 0 0 {name=l69 lab=div2}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R3
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l71 lab=div2}
C {lab_pin.sym} 400 630 0 0 {name=l72 lab=div3}
C {lab_pin.sym} 380 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R4
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l74 lab=div3}
C {lab_pin.sym} 600 630 0 0 {name=l75 lab=div4}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R5
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l77 lab=div4}
C {lab_pin.sym} 800 630 0 0 {name=l78 lab=div5}
C {lab_pin.sym} 780 600 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R6
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l80 lab=div5}
C {lab_pin.sym} 1000 630 0 0 {name=l81 lab=div6}
C {lab_pin.sym} 980 600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R7
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l83 lab=div6}
C {lab_pin.sym} 1200 630 0 0 {name=l84 lab=div7}
C {lab_pin.sym} 1180 600 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R8
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l86 lab=div7}
C {lab_pin.sym} 1400 630 0 0 {name=l87 lab=div8}
C {lab_pin.sym} 1380 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R9
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l89 lab=div8}
C {lab_pin.sym} 1600 630 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 1580 600 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R10
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l92 lab=vcm}
C {lab_pin.sym} 1800 630 0 0 {name=l93 lab=div10}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R11
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l95 lab=div10}
C {lab_pin.sym} 2000 630 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l98 lab=vcm}
C {lab_pin.sym} 0 930 0 0 {name=l99 lab=vss}
T {10 pF holds vcm against the highpass taps} 20 860 0 0 0.2 0.2 {}
