.include lph_network.spice

.subckt lowpass_high_q inp inn outp outn vtune vcm ib_buf ib_cm vdd vss
xnet inp inn bufp bufn outp outn vtune vcm vss lph_network
xbuf bufp bufn outp outn outp outn cmc ib_buf vdd vss fdbuf
xcm outp outn vcm cmc ib_cm vdd vss cmfb

* estimated wire loads of the section outputs
cwire_outp outp vss 50f
cwire_outn outn vss 50f
.ends lowpass_high_q
