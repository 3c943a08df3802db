.include lph_network.spice

* the buffer drives drivep and driven, which the filter joins to outp and outn, so a bench can open the loop there
.subckt lowpass_high_q inp inn drivep driven outp outn vtune vcm ib_buf ib_cm vdd vss
xnet inp inn bufp bufn outp outn vtune vcm vss lph_network
xbuf bufp bufn outp outn drivep driven cmc ib_buf vdd vss fdbuf
xcm outp outn vcm cmc ib_cm vdd vss cmfb
.ends lowpass_high_q
