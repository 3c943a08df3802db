v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=fbp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=fbn}
C {opin.sym} -400 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -400 0 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 40 0 0 {name=p7 lab=cmc}
C {iopin.sym} -400 80 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4
L=0.35
W=104
nf=26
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
C {lab_pin.sym} 1300 30 0 1 {name=l13 lab=taila}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l16 lab=vdd}
T {tail a, 120 uA (13x reference), 60 uA per input device for low noise} 1220 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=M5
L=0.35
W=104
nf=26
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
C {lab_pin.sym} 1660 30 0 1 {name=l17 lab=tailb}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1660 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1660 0 0 1 {name=l20 lab=vdd}
T {tail b, 120 uA (13x reference), 60 uA per input device for low noise} 1580 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6
L=0.3
W=500
nf=25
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
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=taila}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=taila}
T {near weak inversion at 60 uA for low noise, width held down by the input capacitance} 1940 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M7
L=0.3
W=500
nf=25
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
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=fbp}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=taila}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=taila}
T {near weak inversion at 60 uA for low noise, width held down by the input capacitance} 140 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=M8
L=0.3
W=500
nf=25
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
C {lab_pin.sym} 580 330 0 1 {name=l29 lab=xn}
C {lab_pin.sym} 540 300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 580 270 0 1 {name=l31 lab=tailb}
C {lab_pin.sym} 580 300 0 1 {name=l32 lab=tailb}
T {near weak inversion at 60 uA for low noise, width held down by the input capacitance} 500 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 300 0 0 {name=M9
L=0.3
W=500
nf=25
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
C {lab_pin.sym} 940 330 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 900 300 0 0 {name=l34 lab=fbn}
C {lab_pin.sym} 940 270 0 1 {name=l35 lab=tailb}
C {lab_pin.sym} 940 300 0 1 {name=l36 lab=tailb}
T {near weak inversion at 60 uA for low noise, width held down by the input capacitance} 860 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=M10
L=0.5
W=66
nf=11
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
C {lab_pin.sym} 1300 270 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 1260 300 0 0 {name=l38 lab=cmc_filtered}
C {lab_pin.sym} 1300 330 0 1 {name=l39 lab=sp}
C {lab_pin.sym} 1300 300 0 1 {name=l40 lab=vss}
T {fixed share, gate on cmc through a 0.3 mhz low pass, so it holds still at the cm crossover} 1220 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=M11
L=0.5
W=66
nf=11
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
C {lab_pin.sym} 1660 270 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=cmc_filtered}
C {lab_pin.sym} 1660 330 0 1 {name=l43 lab=sn}
C {lab_pin.sym} 1660 300 0 1 {name=l44 lab=vss}
T {fixed share, gate on cmc through a 0.3 mhz low pass, so it holds still at the cm crossover} 1580 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=cmc}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=scp}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {fast cmc share, sets the cm loop gain at crossover with the cmfb's r5} 1940 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 220 630 0 1 {name=l51 lab=scn}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=vss}
T {fast cmc share, sets the cm loop gain at crossover with the cmfb's r5} 140 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=M14
L=0.3
W=40
nf=8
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
C {lab_pin.sym} 580 570 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 540 600 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 580 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l56 lab=vss}
T {sink, wide for 0.13 v output} 500 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=M15
L=0.3
W=40
nf=8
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
C {lab_pin.sym} 940 570 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 900 600 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 940 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 940 600 0 1 {name=l60 lab=vss}
T {sink, wide for 0.13 v output} 860 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M16
L=0.35
W=72
nf=18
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
C {lab_pin.sym} 1300 630 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1260 600 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 1300 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1300 600 0 1 {name=l64 lab=vdd}
T {source, 97 uA quiescent (9x reference), keeps the buffer within 450 uA} 1220 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=M17
L=0.35
W=72
nf=18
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
C {lab_pin.sym} 1660 630 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=gn}
C {lab_pin.sym} 1660 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1660 600 0 1 {name=l68 lab=vdd}
T {source, 97 uA quiescent (9x reference), keeps the buffer within 450 uA} 1580 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 2000 630 0 0 {name=l70 lab=gp}
T {couples drive to source gate} 1940 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 200 930 0 0 {name=l72 lab=gn}
T {couples drive to source gate} 140 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 900 0 0 {name=R1
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 870 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 560 930 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 540 900 0 0 {name=l75 lab=vss}
T {dc bias of source gate, corner well below 3 mhz} 500 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 900 0 0 {name=R2
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 870 0 0 {name=l76 lab=gn}
C {lab_pin.sym} 920 930 0 0 {name=l77 lab=ibias}
C {lab_pin.sym} 900 900 0 0 {name=l78 lab=vss}
T {dc bias of source gate, corner well below 3 mhz} 860 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 900 0 0 {name=C3 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1280 930 0 0 {name=l80 lab=zp}
T {miller 0.72 pF, sets gbw near 120 mhz with the 60 uA input gm} 1220 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 900 0 0 {name=C4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 870 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1640 930 0 0 {name=l82 lab=zn}
T {miller 0.72 pF, sets gbw near 120 mhz with the 60 uA input gm} 1580 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=R3
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l83 lab=zp}
C {lab_pin.sym} 2000 930 0 0 {name=l84 lab=xp}
C {lab_pin.sym} 1980 900 0 0 {name=l85 lab=vss}
T {nulling, 1.4 kohm, moves the zero into the left half plane for phase margin} 1940 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R4
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l86 lab=zn}
C {lab_pin.sym} 200 1230 0 0 {name=l87 lab=xn}
C {lab_pin.sym} 180 1200 0 0 {name=l88 lab=vss}
T {nulling, 1.4 kohm, moves the zero into the left half plane for phase margin} 140 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 1200 0 0 {name=R5
W=1.41
L=11.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 1170 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 560 1230 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l91 lab=vss}
T {set so that with r8 in parallel, heads included, it is the whole-load value} 500 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 920 1200 0 0 {name=R6
W=1.41
L=11.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 1170 0 0 {name=l92 lab=sn}
C {lab_pin.sym} 920 1230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 900 1200 0 0 {name=l94 lab=vss}
T {set so that with r8 in parallel, heads included, it is the whole-load value} 860 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1200 0 0 {name=R8
W=1.41
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 1170 0 0 {name=l98 lab=scp}
C {lab_pin.sym} 1640 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l100 lab=vss}
T {degeneration of the fast share} 1580 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R9
W=1.41
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l101 lab=scn}
C {lab_pin.sym} 2000 1230 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l103 lab=vss}
T {degeneration of the fast share} 1940 1100 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 1280 1200 0 0 {name=R7
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 1170 0 0 {name=l95 lab=cmc}
C {lab_pin.sym} 1280 1230 0 0 {name=l96 lab=cmc_filtered}
C {lab_pin.sym} 1260 1200 0 0 {name=l97 lab=vss}
T {with c5 a 0.3 mhz low pass, so the fixed share follows cmc at dc and holds still at the cm crossover} 1220 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l104 lab=cmc_filtered}
C {lab_pin.sym} 2000 1530 0 0 {name=l105 lab=vss}
T {1 pF, bottom plate on vss} 1940 1400 0 0 0.25 0.25 {}