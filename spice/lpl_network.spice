* lpl_network: written by model/synthesis.py from the section table, do not edit
* lowpass_low_q, f0 2.00 MHz, Q 0.50
* cwire elements are estimated wire loads of the inner nodes, used until the section is drawn
.subckt lpl_network inp inn bufp bufn outp outn vtune vcm vss
xr1p_0_0 inp ap vtune vss rtune
xr1p_1_0 inp ap vtune vss rtune
xr2p_0_0 ap bufp vtune vss rtune
xr2p_1_0 ap bufp vtune vss rtune
xc1p_0 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_1 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_2 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_3 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_4 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_5 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_6 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_7 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_8 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_9 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_10 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_11 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_12 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_13 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_14 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_15 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_16 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_17 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_18 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_19 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_20 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_21 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_22 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_23 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_24 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_25 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1p_26 ap outp sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
cwire_ap ap vss 20f
cwire_bp bufp vss 20f
xr1n_0_0 inn an vtune vss rtune
xr1n_1_0 inn an vtune vss rtune
xr2n_0_0 an bufn vtune vss rtune
xr2n_1_0 an bufn vtune vss rtune
xc1n_0 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_1 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_2 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_3 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_4 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_5 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_6 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_7 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_8 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_9 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_10 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_11 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_12 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_13 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_14 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_15 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_16 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_17 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_18 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_19 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_20 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_21 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_22 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_23 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_24 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_25 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc1n_26 an outn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
cwire_an an vss 20f
cwire_bn bufn vss 20f
xc2_0 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_1 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_2 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_3 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_4 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_5 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_6 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_7 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_8 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_9 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_10 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_11 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_12 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_13 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_14 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_15 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_16 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_17 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_18 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
xc2_19 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=22.31 l=22.31
.ends lpl_network
