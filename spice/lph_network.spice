* lph_network: written by model/synthesis.py from the section table, do not edit
* lowpass_high_q, f0 3.27 MHz, Q 1.40
* cap_mim_m3_1 bottom plates (second terminal) face the driven side, and a floating capacitor is
* split into two anti-parallel halves
.subckt lph_network inp inn bufp bufn outp outn vtune vcm vss
xr1p_0_0 inp ap vtune vss rtune
xr1p_1_0 inp ap vtune vss rtune
xr1p_2_0 inp ap vtune vss rtune
xr1p_3_0 inp ap vtune vss rtune
xr1p_4_0 inp ap vtune vss rtune
xr1p_5_0 inp ap vtune vss rtune
xr2p_0_0 ap bufp vtune vss rtune
xr2p_1_0 ap bufp vtune vss rtune
xc1p_0 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_1 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_2 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_3 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_4 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_5 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_6 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_7 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_8 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_9 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_10 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_11 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_12 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_13 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_14 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_15 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_16 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_17 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_18 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_19 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_20 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_21 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_22 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_23 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_24 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_25 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_26 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_27 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_28 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_29 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_30 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_31 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_32 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_33 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_34 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_35 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_36 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_37 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_38 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_39 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_40 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_41 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_42 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_43 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_44 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_45 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_46 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_47 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_48 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_49 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_50 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_51 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_52 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_53 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_54 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_55 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_56 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_57 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_58 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_59 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_60 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_61 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_62 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_63 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_64 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_65 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_66 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_67 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_68 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_69 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_70 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_71 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_72 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_73 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_74 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_75 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_76 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_77 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_78 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_79 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_80 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_81 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_82 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_83 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_84 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_85 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_86 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_87 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_88 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_89 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_90 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_91 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_92 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_93 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_94 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_95 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_96 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_97 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_98 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_99 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_100 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_101 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_102 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_103 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_104 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_105 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_106 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_107 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_108 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_109 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_110 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_111 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_112 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_113 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_114 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_115 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_116 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_117 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_118 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_119 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_120 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_121 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_122 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_123 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_124 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_125 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_126 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_127 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_128 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_129 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_130 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_131 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_132 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_133 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_134 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_135 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_136 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_137 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_138 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_139 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_140 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_141 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_142 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_143 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1p_144 ap outp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xr1n_0_0 inn an vtune vss rtune
xr1n_1_0 inn an vtune vss rtune
xr1n_2_0 inn an vtune vss rtune
xr1n_3_0 inn an vtune vss rtune
xr1n_4_0 inn an vtune vss rtune
xr1n_5_0 inn an vtune vss rtune
xr2n_0_0 an bufn vtune vss rtune
xr2n_1_0 an bufn vtune vss rtune
xc1n_0 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_1 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_2 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_3 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_4 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_5 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_6 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_7 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_8 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_9 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_10 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_11 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_12 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_13 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_14 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_15 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_16 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_17 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_18 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_19 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_20 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_21 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_22 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_23 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_24 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_25 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_26 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_27 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_28 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_29 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_30 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_31 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_32 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_33 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_34 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_35 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_36 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_37 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_38 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_39 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_40 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_41 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_42 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_43 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_44 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_45 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_46 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_47 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_48 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_49 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_50 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_51 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_52 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_53 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_54 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_55 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_56 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_57 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_58 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_59 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_60 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_61 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_62 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_63 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_64 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_65 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_66 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_67 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_68 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_69 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_70 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_71 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_72 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_73 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_74 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_75 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_76 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_77 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_78 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_79 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_80 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_81 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_82 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_83 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_84 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_85 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_86 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_87 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_88 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_89 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_90 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_91 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_92 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_93 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_94 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_95 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_96 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_97 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_98 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_99 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_100 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_101 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_102 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_103 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_104 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_105 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_106 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_107 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_108 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_109 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_110 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_111 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_112 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_113 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_114 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_115 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_116 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_117 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_118 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_119 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_120 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_121 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_122 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_123 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_124 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_125 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_126 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_127 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_128 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_129 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_130 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_131 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_132 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_133 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_134 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_135 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_136 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_137 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_138 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_139 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_140 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_141 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_142 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_143 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc1n_144 an outn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc2p_0 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc2p_1 bufn bufp sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc2n_0 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
xc2n_1 bufp bufn sky130_fd_pr__cap_mim_m3_1 w=23.39 l=23.39
.ends lph_network
