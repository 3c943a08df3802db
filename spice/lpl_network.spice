* lpl_network: written by model/synthesis.py from the section table, do not edit
* lowpass_low_q, f0 2.50 MHz, Q 0.50
* cap_mim_m3_1 bottom plates (second terminal) face the driven side, and a floating capacitor is
* split into two anti-parallel halves
* cwire elements are estimated wire loads of the inner nodes, used until the section is drawn
.subckt lpl_network inp inn bufp bufn outp outn vtune vcm vss
xr1p_0_0 inp ap vtune vss rtune
xr1p_1_0 inp ap vtune vss rtune
xr2p_0_0 ap bufp vtune vss rtune
xr2p_1_0 ap bufp vtune vss rtune
xc1p_0 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_1 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_2 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_3 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_4 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_5 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_6 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_7 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_8 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_9 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_10 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_11 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1p_12 ap outp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
cwire_ap ap vss 20f
cwire_bp bufp vss 20f
xr1n_0_0 inn an vtune vss rtune
xr1n_1_0 inn an vtune vss rtune
xr2n_0_0 an bufn vtune vss rtune
xr2n_1_0 an bufn vtune vss rtune
xc1n_0 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_1 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_2 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_3 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_4 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_5 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_6 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_7 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_8 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_9 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_10 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_11 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc1n_12 an outn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
cwire_an an vss 20f
cwire_bn bufn vss 20f
xc2p_0 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2p_1 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2p_2 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2p_3 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2p_4 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2p_5 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2p_6 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_0 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_1 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_2 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_3 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_4 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_5 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
xc2n_6 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
.ends lpl_network
