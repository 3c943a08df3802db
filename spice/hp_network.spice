* hp_network: written by model/synthesis.py from the section table, do not edit
* highpass, f0 3.17 MHz, Q 2.20
* cap_mim_m3_1 bottom plates (second terminal) face the driven side, and a floating capacitor is
* split into two anti-parallel halves
* cwire elements are estimated wire loads of the inner nodes, used until the section is drawn
.subckt hp_network inp inn bufp bufn outp outn vtune vcm vss
xc1p_0 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_1 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_2 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_3 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_4 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_5 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_6 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_7 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_8 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_9 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_10 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_11 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_12 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_13 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_14 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_15 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1p_16 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_0 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_1 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_2 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_3 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_4 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_5 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_6 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_7 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_8 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_9 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_10 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_11 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_12 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_13 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_14 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_15 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_16 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_17 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_18 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_19 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_20 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_21 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2p_22 bufp ap sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xr1p_0_0 ap outp vtune vss rtune
xr1p_1_0 ap outp vtune vss rtune
xr1p_2_0 ap outp vtune vss rtune
xr1p_3_0 ap outp vtune vss rtune
xr1p_4_0 ap outp vtune vss rtune
xr1p_5_0 ap outp vtune vss rtune
xr1p_6_0 ap outp vtune vss rtune
xr1p_7_0 ap outp vtune vss rtune
xr2p_0_0 bufp r2p_0_1 vtune vss rtune
xr2p_0_1 r2p_0_1 r2p_0_2 vtune vss rtune
xr2p_0_2 r2p_0_2 vcm vtune vss rtune
cwire_ap ap vss 20f
cwire_bp bufp vss 20f
xc1n_0 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_1 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_2 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_3 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_4 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_5 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_6 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_7 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_8 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_9 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_10 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_11 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_12 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_13 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_14 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_15 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n_16 an inn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_0 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_1 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_2 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_3 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_4 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_5 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_6 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_7 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_8 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_9 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_10 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_11 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_12 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_13 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_14 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_15 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_16 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_17 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_18 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_19 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_20 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_21 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2n_22 bufn an sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xr1n_0_0 an outn vtune vss rtune
xr1n_1_0 an outn vtune vss rtune
xr1n_2_0 an outn vtune vss rtune
xr1n_3_0 an outn vtune vss rtune
xr1n_4_0 an outn vtune vss rtune
xr1n_5_0 an outn vtune vss rtune
xr1n_6_0 an outn vtune vss rtune
xr1n_7_0 an outn vtune vss rtune
xr2n_0_0 bufn r2n_0_1 vtune vss rtune
xr2n_0_1 r2n_0_1 r2n_0_2 vtune vss rtune
xr2n_0_2 r2n_0_2 vcm vtune vss rtune
cwire_an an vss 20f
cwire_bn bufn vss 20f
.ends hp_network
