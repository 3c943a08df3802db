aarband supply current from a settled transient
.include ../spice/aarband.spice
.param code=16
.include fixture.sp
vdd vdd 0 dc {vdd}
ibench vdd ibias dc 10u
vsig sig 0 dc 0

.control
tran 10n 30u
meas tran idd avg i(vdd) from=25u to=30u
let idd_ma = -idd*1000
print idd_ma
.endc
.end
