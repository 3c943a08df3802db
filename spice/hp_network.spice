* hp_network: written by model/synthesis.py from the section table, do not edit
* highpass, f0 3.30 MHz, Q 2.00
* cwire elements are estimated wire loads of the inner nodes, used until the section is drawn
.subckt hp_network inp inn bufp bufn outp outn vtune vcm vss
xc1p_0 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_1 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_2 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_3 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_4 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_5 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_6 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_7 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_8 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_9 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_10 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_11 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_12 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_13 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_14 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_15 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_16 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1p_17 inp ap sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_0 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_1 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_2 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_3 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_4 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_5 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_6 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_7 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_8 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_9 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_10 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2p_11 ap bufp sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xr1p_0_0 ap outp vtune vss rtune
xr1p_1_0 ap outp vtune vss rtune
xr1p_2_0 ap outp vtune vss rtune
xr1p_3_0 ap outp vtune vss rtune
xr1p_4_0 ap outp vtune vss rtune
xr1p_5_0 ap outp vtune vss rtune
xr2p_0_0 bufp r2p_0_1 vtune vss rtune
xr2p_0_1 r2p_0_1 r2p_0_2 vtune vss rtune
xr2p_0_2 r2p_0_2 r2p_0_3 vtune vss rtune
xr2p_0_3 r2p_0_3 vcm vtune vss rtune
cwire_ap ap vss 20f
cwire_bp bufp vss 20f
xc1n_0 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_1 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_2 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_3 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_4 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_5 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_6 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_7 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_8 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_9 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_10 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_11 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_12 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_13 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_14 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_15 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_16 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc1n_17 inn an sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_0 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_1 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_2 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_3 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_4 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_5 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_6 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_7 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_8 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_9 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_10 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xc2n_11 an bufn sky130_fd_pr__cap_mim_m3_1 w=22.39 l=22.39
xr1n_0_0 an outn vtune vss rtune
xr1n_1_0 an outn vtune vss rtune
xr1n_2_0 an outn vtune vss rtune
xr1n_3_0 an outn vtune vss rtune
xr1n_4_0 an outn vtune vss rtune
xr1n_5_0 an outn vtune vss rtune
xr2n_0_0 bufn r2n_0_1 vtune vss rtune
xr2n_0_1 r2n_0_1 r2n_0_2 vtune vss rtune
xr2n_0_2 r2n_0_2 r2n_0_3 vtune vss rtune
xr2n_0_3 r2n_0_3 vcm vtune vss rtune
cwire_an an vss 20f
cwire_bn bufn vss 20f
.ends hp_network
