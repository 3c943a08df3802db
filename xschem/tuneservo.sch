v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ptat}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=foot}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
L=1
W=20
nf=1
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
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {bias diode, 2 uA when two amplifiers share one ibias; weak inversion so every mirror saturates near 0.1 V} 40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2
L=1
W=40
nf=1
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
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {tail 4 uA, so the pair's gm keeps the mirror's share of the offset small} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
L=5
W=2000
nf=10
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
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=first}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=tail}
T {input pair 10000 um2 each for about 0.1 mV of sigma; its 20 pF of gate on the tap is why the miller cap is large. Body on tail keeps 0.4 V inputs in range at ss, -40 C} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4
L=5
W=2000
nf=10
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
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5
L=20
W=10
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
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=first}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=stack5a}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {mirror of four 10/20 in series a side: its offset referred to the input falls with the stacked length, which one device cannot reach} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6
L=20
W=10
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
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 320 330 0 0 {name=l22 lab=stack6a}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7
L=5
W=10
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
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} 620 330 0 0 {name=l26 lab=stack7a}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=first}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {8 uA in four 10/5 in series, at the mirror's current density and stacked like it, so the bridge error stays within -0.03 to +0.07 mV at the codes in use. At 85 C the error moves by about 0.1 mV per 0.5 um of width} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8
L=1
W=80
nf=1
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
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l30 lab=out}
C {lab_pin.sym} 580 -300 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=vdd}
T {output load 8 uA in weak inversion; slews vtune at 0.4 V/us into the filter's 21 pF, so start-up does not wind vtune up to vdd} 640 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=90 L=90 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l34 lab=zero}
T {miller cap 16 pF: crossover 16 to 55 kHz over corners and codes, below the pole of the pair's gate on the tap and the stacked mirror's pole} 620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l35 lab=first}
C {lab_pin.sym} 900 30 0 0 {name=l36 lab=zero}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=vss}
T {nulling resistor about 60 kohm, well above 1/gm of M7} 920 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M9
L=1
W=10
nf=1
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
C {lab_pin.sym} 20 670 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l39 lab=d}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 20 700 0 0 {name=l41 lab=vdd}
T {1 uA into the reference transistor} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M10
L=2
W=80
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
C {lab_pin.sym} 20 970 0 0 {name=l42 lab=d}
C {lab_pin.sym} 20 1030 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l44 lab=g}
C {lab_pin.sym} 20 1000 0 0 {name=l45 lab=vss}
T {span reference: 0.46 V at 1 uA, deep in weak inversion, where the gate-source voltage falls about 2300 ppm/K} 40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M11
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
C {lab_pin.sym} 320 970 0 0 {name=l46 lab=e}
C {lab_pin.sym} 320 1030 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l48 lab=d}
C {lab_pin.sym} 320 1000 0 0 {name=l49 lab=vss}
T {common source into the diode M12; w/l of 0.2 holds its gain near 0.2 for the reference loop and leaves 0.1 V over its saturation voltage at ss, -40 C, 1.62 V} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l50 lab=d}
C {lab_pin.sym} 300 730 0 0 {name=l51 lab=lead}
T {5 pF makes d the reference loop's dominant pole; returned to vdd, so that d rises with the supply at power-up and the reference is up before vtune winds up} 320 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R25
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l154 lab=lead}
C {lab_pin.sym} 600 730 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l156 lab=vss}
T {about 50 kohm: its zero with C2 cancels the pole of g (ten ru against the gates of M10 and M16, near 600 kHz)} 620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R2
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l52 lab=g}
C {lab_pin.sym} 600 1030 0 0 {name=l53 lab=ref1}
C {lab_pin.sym} 580 1000 0 0 {name=l54 lab=vss}
T {ten ru in series: the bridge current is 0.8 vgs/ru, so the span is vgs times a ratio of res_high_po} 620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1000 0 0 {name=R3
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 970 0 0 {name=l55 lab=ref1}
C {lab_pin.sym} 700 1030 0 0 {name=l56 lab=ref2}
C {lab_pin.sym} 680 1000 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R4
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l58 lab=ref2}
C {lab_pin.sym} 800 1030 0 0 {name=l59 lab=ref3}
C {lab_pin.sym} 780 1000 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R5
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 970 0 0 {name=l61 lab=ref3}
C {lab_pin.sym} 900 1030 0 0 {name=l62 lab=ref4}
C {lab_pin.sym} 880 1000 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R6
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l64 lab=ref4}
C {lab_pin.sym} 1000 1030 0 0 {name=l65 lab=ref5}
C {lab_pin.sym} 980 1000 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 1000 0 0 {name=R7
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 970 0 0 {name=l67 lab=ref5}
C {lab_pin.sym} 1100 1030 0 0 {name=l68 lab=ref6}
C {lab_pin.sym} 1080 1000 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=R8
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l70 lab=ref6}
C {lab_pin.sym} 1200 1030 0 0 {name=l71 lab=ref7}
C {lab_pin.sym} 1180 1000 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1000 0 0 {name=R9
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 970 0 0 {name=l73 lab=ref7}
C {lab_pin.sym} 1300 1030 0 0 {name=l74 lab=ref8}
C {lab_pin.sym} 1280 1000 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=R10
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 970 0 0 {name=l76 lab=ref8}
C {lab_pin.sym} 1400 1030 0 0 {name=l77 lab=ref9}
C {lab_pin.sym} 1380 1000 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=R11
W=1.41
L=56.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 970 0 0 {name=l79 lab=ref9}
C {lab_pin.sym} 1500 1030 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M12
L=2
W=20
nf=1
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
C {lab_pin.sym} 20 1370 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1430 0 0 {name=l83 lab=e}
C {lab_pin.sym} -20 1400 0 0 {name=l84 lab=e}
C {lab_pin.sym} 20 1400 0 0 {name=l85 lab=vdd}
T {diode for M13 and M19, at M11's current; 20/2 keeps the pole at e near 9 MHz} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M13
L=2
W=21.1
nf=1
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
C {lab_pin.sym} 320 1370 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 320 1430 0 0 {name=l87 lab=sink}
C {lab_pin.sym} 280 1400 0 0 {name=l88 lab=e}
C {lab_pin.sym} 320 1400 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M19
L=2
W=20
nf=1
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
C {lab_pin.sym} 620 1370 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=l151 lab=g}
C {lab_pin.sym} 580 1400 0 0 {name=l152 lab=e}
C {lab_pin.sym} 620 1400 0 0 {name=l153 lab=vdd}
T {feeds R2 to R11, so the loop holds its current at the gate-source voltage of M10 over ten ru} 640 1360 0 0 0.2 0.2 {}
T {copy into the sink; 21.1 against 20 for M19, whose drain sits 0.15 V lower, holds the bridge at the 28 uA at tt that the reference's slope was set with} 340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M14
L=2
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
C {lab_pin.sym} 20 1670 0 0 {name=l90 lab=sink}
C {lab_pin.sym} 20 1730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=l92 lab=sink}
C {lab_pin.sym} 20 1700 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=M15
L=2
W=64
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
C {lab_pin.sym} 320 1670 0 0 {name=l94 lab=foot}
C {lab_pin.sym} 320 1730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 280 1700 0 0 {name=l96 lab=sink}
C {lab_pin.sym} 320 1700 0 0 {name=l97 lab=vss}
T {bridge sink, 8 times M14 (28 uA at tt); wide, so it holds its current with 0.12 V at foot (ss, -40 C, 1.62 V, code 2). L = 2 lets the span rise with vdd about as the ptat current does, whose M16 drain follows vdd} 340 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M16
L=2
W=378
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
C {lab_pin.sym} 20 2070 0 0 {name=l98 lab=copy}
C {lab_pin.sym} 20 2130 0 0 {name=l99 lab=w0}
C {lab_pin.sym} -20 2100 0 0 {name=l100 lab=g}
C {lab_pin.sym} 20 2100 0 0 {name=l101 lab=vss}
T {378/80 of M10 at 0.42 uA, the density ratio 11: the gate-source difference n kT/q ln(11) falls across R12 to R22} 40 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=R12
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l102 lab=w0}
C {lab_pin.sym} 600 2130 0 0 {name=l103 lab=w1}
C {lab_pin.sym} 580 2100 0 0 {name=l104 lab=vss}
T {eleven units of the bridge's reference resistor, so the ptat voltage in the bridge is a ratio of counts. Eleven rather than thirteen makes it 1.18 times as steep, which takes about a third off the filter's drift after the trim (the buffers' bandwidth) while the ss part keeps 0.1 V below vdd at 85 C} 620 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 2100 0 0 {name=R13
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 2070 0 0 {name=l105 lab=w1}
C {lab_pin.sym} 700 2130 0 0 {name=l106 lab=w2}
C {lab_pin.sym} 680 2100 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=R14
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2070 0 0 {name=l108 lab=w2}
C {lab_pin.sym} 800 2130 0 0 {name=l109 lab=w3}
C {lab_pin.sym} 780 2100 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=R15
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 2070 0 0 {name=l111 lab=w3}
C {lab_pin.sym} 900 2130 0 0 {name=l112 lab=w4}
C {lab_pin.sym} 880 2100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2100 0 0 {name=R16
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l114 lab=w4}
C {lab_pin.sym} 1000 2130 0 0 {name=l115 lab=w5}
C {lab_pin.sym} 980 2100 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 2100 0 0 {name=R17
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 2070 0 0 {name=l117 lab=w5}
C {lab_pin.sym} 1100 2130 0 0 {name=l118 lab=w6}
C {lab_pin.sym} 1080 2100 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R18
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l120 lab=w6}
C {lab_pin.sym} 1200 2130 0 0 {name=l121 lab=w7}
C {lab_pin.sym} 1180 2100 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 2100 0 0 {name=R19
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 2070 0 0 {name=l123 lab=w7}
C {lab_pin.sym} 1300 2130 0 0 {name=l124 lab=w8}
C {lab_pin.sym} 1280 2100 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 2100 0 0 {name=R20
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l126 lab=w8}
C {lab_pin.sym} 1400 2130 0 0 {name=l127 lab=w9}
C {lab_pin.sym} 1380 2100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2100 0 0 {name=R21
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 2070 0 0 {name=l129 lab=w9}
C {lab_pin.sym} 1500 2130 0 0 {name=l130 lab=w10}
C {lab_pin.sym} 1480 2100 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R22
W=0.69
L=33.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l132 lab=w10}
C {lab_pin.sym} 1600 2130 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M17
L=16
W=20
nf=1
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
C {lab_pin.sym} 20 2370 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l142 lab=copy}
C {lab_pin.sym} -20 2400 0 0 {name=l143 lab=copy}
C {lab_pin.sym} 20 2400 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=M18
L=16
W=20
nf=1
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
C {lab_pin.sym} 320 2370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 320 2430 0 0 {name=l146 lab=ptat}
C {lab_pin.sym} 280 2400 0 0 {name=l147 lab=copy}
C {lab_pin.sym} 320 2400 0 0 {name=l148 lab=vdd}
T {copies the ptat current into the upper servo input} 340 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 300 0 0 {name=M20
L=20
W=10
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
C {lab_pin.sym} -980 270 0 0 {name=l200 lab=stack5a}
C {lab_pin.sym} -980 330 0 0 {name=l201 lab=stack5b}
C {lab_pin.sym} -1020 300 0 0 {name=l202 lab=mirror}
C {lab_pin.sym} -980 300 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 500 0 0 {name=M21
L=20
W=10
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
C {lab_pin.sym} -980 470 0 0 {name=l204 lab=stack5b}
C {lab_pin.sym} -980 530 0 0 {name=l205 lab=stack5c}
C {lab_pin.sym} -1020 500 0 0 {name=l206 lab=mirror}
C {lab_pin.sym} -980 500 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 700 0 0 {name=M22
L=20
W=10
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
C {lab_pin.sym} -980 670 0 0 {name=l208 lab=stack5c}
C {lab_pin.sym} -980 730 0 0 {name=l209 lab=vss}
C {lab_pin.sym} -1020 700 0 0 {name=l210 lab=mirror}
C {lab_pin.sym} -980 700 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=M23
L=20
W=10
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
C {lab_pin.sym} -680 270 0 0 {name=l212 lab=stack6a}
C {lab_pin.sym} -680 330 0 0 {name=l213 lab=stack6b}
C {lab_pin.sym} -720 300 0 0 {name=l214 lab=mirror}
C {lab_pin.sym} -680 300 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 500 0 0 {name=M24
L=20
W=10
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
C {lab_pin.sym} -680 470 0 0 {name=l216 lab=stack6b}
C {lab_pin.sym} -680 530 0 0 {name=l217 lab=stack6c}
C {lab_pin.sym} -720 500 0 0 {name=l218 lab=mirror}
C {lab_pin.sym} -680 500 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 700 0 0 {name=M25
L=20
W=10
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
C {lab_pin.sym} -680 670 0 0 {name=l220 lab=stack6c}
C {lab_pin.sym} -680 730 0 0 {name=l221 lab=vss}
C {lab_pin.sym} -720 700 0 0 {name=l222 lab=mirror}
C {lab_pin.sym} -680 700 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M26
L=5
W=10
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
C {lab_pin.sym} -380 270 0 0 {name=l230 lab=stack7a}
C {lab_pin.sym} -380 330 0 0 {name=l231 lab=stack7b}
C {lab_pin.sym} -420 300 0 0 {name=l232 lab=first}
C {lab_pin.sym} -380 300 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 500 0 0 {name=M27
L=5
W=10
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
C {lab_pin.sym} -380 470 0 0 {name=l234 lab=stack7b}
C {lab_pin.sym} -380 530 0 0 {name=l235 lab=stack7c}
C {lab_pin.sym} -420 500 0 0 {name=l236 lab=first}
C {lab_pin.sym} -380 500 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 700 0 0 {name=M28
L=5
W=10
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
C {lab_pin.sym} -380 670 0 0 {name=l238 lab=stack7c}
C {lab_pin.sym} -380 730 0 0 {name=l239 lab=vss}
C {lab_pin.sym} -420 700 0 0 {name=l240 lab=first}
C {lab_pin.sym} -380 700 0 0 {name=l241 lab=vss}
