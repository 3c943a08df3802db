* tuning servo: bridge of replica rtune and tap string

.include tuning_string.spice

* the bridge, its middle servo and the vtune servo are separate so that the stability bench can open both loops
.subckt tuning_bridge trim4 trim3 trim2 trim1 trim0 vtune upper tap middle drive bottom vdd vss

* trim complements
* minimum inverters, the trim pins are static
XMN4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XMP4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
XMN3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XMP3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
XMN2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XMP2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
XMN1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XMP1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
XMN0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XMP0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1

* bridge supply
* the follower feeds top and the servo cell's current sink takes bottom; the second servo holds
* the string middle, which is exactly (top + bottom) / 2, at vcm whatever the replica does
* a follower rather than a pfet source: the pfet's gain of about 4 put the middle loop's
* crossover near 5 MHz and it oscillated from power-up, the follower keeps it near 1 MHz
* the sink in the servo cell copies a gate-source voltage over res_high_po, so the span follows
* neither vdd nor the passive corner and falls with temperature, which the reference needs
XMS vdd drive top vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1

* replica branch
* each arm is four ru in parallel, so a = 1/2 is a ratio of counts
* arms of ru/6 put a third more voltage across the replica at the same sensitivity, and at code 2
* that voltage moves the replica's conductance away from the units at rest over temperature
XRT1 top arm vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
XRT2 top arm vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
XRT3 top arm vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
XRT4 top arm vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
* replica of four units, two in series twice, so its threshold spread is half a unit's and each unit
* carries half the replica's voltage, nearer the units at rest
Xreplica1 arm replica_a vtune vss rtune
Xreplica2 replica_a lower vtune vss rtune
Xreplica3 arm replica_b vtune vss rtune
Xreplica4 replica_b lower vtune vss rtune
* reference resistor: the servo cell's ptat current enters at upper, so the servo balances
* arm plus about 2 mV against the tap; same units as the servo cell's ptat resistor
XRX1 upper arm vss sky130_fd_pr__res_high_po W=0.69 L=33.6 mult=1
XRX2 upper arm vss sky130_fd_pr__res_high_po W=0.69 L=33.6 mult=1
XRX3 upper arm vss sky130_fd_pr__res_high_po W=0.69 L=33.6 mult=1
XRB1 lower bottom vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
XRB2 lower bottom vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
XRB3 lower bottom vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1
XRB4 lower bottom vss sky130_fd_pr__res_high_po W=1.41 L=56.6 mult=1

* string and tap tree
Xstring top bottom middle tap trim4 trim3 trim2 trim1 trim0 trim4_b trim3_b trim2_b trim1_b trim0_b vss tuning_string

.ends tuning_bridge

.subckt tuning_servo upper tap vtune bottom ibias vdd vss
Xservo upper tap vtune upper bottom ibias vdd vss tuneservo
* filter: 2 pF beside some 19 pF of unit coupling behind 17 kohm of feeds
XCF vtune vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.ends tuning_servo

.subckt tuning trim4 trim3 trim2 trim1 trim0 vcm vtune ibias vdd vss
xbridge trim4 trim3 trim2 trim1 trim0 vtune upper tap middle drive bottom vdd vss tuning_bridge
* the two amplifiers share the ib_tune current through their bias diodes
* inputs crossed because the follower does not invert
xmiddle vcm middle drive ibias vdd vss tuneamp
xservo upper tap vtune bottom ibias vdd vss tuning_servo
.ends tuning
