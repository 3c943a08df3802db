two-pole loop opened by double injection for the measurement tests
* inverting amplifier of gain 1250 with poles at 1 kHz and 1 MHz and 1 kohm output resistance
* the 4 kohm load at the injection point leaves a return ratio of 1000 with the same poles
.param tau1={1/(2*3.141592653589793*1k)} tau2={1/(2*3.141592653589793*1meg)}
egain a 0 y 0 -1250
rpole1 a b 1k
cpole1 b 0 {tau1/1k}
efollow1 c 0 b 0 1
rpole2 c d 1k
cpole2 d 0 {tau2/1k}
efollow2 e 0 d 0 1
rout e x 1k

* x is the amplifier side and y the load side, which the amplifier senses
vinj y x dc 0 ac 1
iinj 0 y dc 0 ac 0
rload y 0 4k

.control
set num_threads=1
ac dec 100 10 1g
let tv = -v(x)/v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 100 10 1g
let ix = i(vinj)
let ti = ix/(1 - ix)
let tv = ac1.tv
wrdata two_pole_loop.txt tv ti
.endc
.end
