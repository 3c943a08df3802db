v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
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
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {tail 2 uA, low saturation voltage for input range} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
L=2
W=640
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
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=first}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=tail}
T {input pair 160 um2 each for sub-mV offset; L = 1 and body on tail keep 0.38 V inputs in range at ss, -40 C} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4
L=2
W=640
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
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {long mirror keeps its offset share small} 40 260 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 320 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7
L=4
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
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} 620 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=first}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {4 uA at the mirror's density, so no systematic offset} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8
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
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l30 lab=out}
C {lab_pin.sym} 580 -300 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=vdd}
T {output load 4 uA in weak inversion so out reaches vdd - 0.1 V; sets the vtune slew} 640 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l34 lab=zero}
T {miller cap 2.45 pF; the middle loop, the only one this amplifier closes, crosses at 1.0 to 1.5 MHz with 100 to 110 deg} 620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l35 lab=zero}
C {lab_pin.sym} 900 30 0 0 {name=l36 lab=first}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=vss}
T {nulling resistor about 60 kohm, well above 1/gm of M7 (9 kohm)} 920 -40 0 0 0.2 0.2 {}
