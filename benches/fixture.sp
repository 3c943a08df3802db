.include source.sp

xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 ibias vdd 0 aarband

* next stage
cloadp outp 0 2p
cloadn outn 0 2p
