rlc bandpass response for the measurement tests
.param f0=3meg q=3 c0=1n
.param w0={2*3.141592653589793*f0}
.param l0={1/(w0*w0*c0)} r0={q*sqrt(l0/c0)}
vin in 0 ac 1
r1 in out {r0}
l1 out 0 {l0}
c1 out 0 {c0}
.control
set num_threads=1
ac dec 100 200k 20meg
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
wrdata rlc_bandpass.txt gain phase
.endc
.end
