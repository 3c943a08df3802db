.include hp_network.spice

* the buffer drives drivep and driven, which the filter joins to outp and outn, so a bench can open the loop there
.subckt highpass inp inn drivep driven outp outn vtune vcm ib_buf ib_cm vdd vss
xnet inp inn bufp bufn outp outn vtune vcm vss hp_network
xbuf bufp bufn outp outn drivep driven cmc ib_buf vdd vss fdbuf_double
xcm outp outn vcm cmc ib_cm vdd vss cmfb

* estimated wire loads of the section outputs
cwire_outp outp vss 50f
cwire_outn outn vss 50f
.ends highpass
