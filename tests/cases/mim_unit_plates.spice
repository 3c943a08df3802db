* test input typed for the reader of make mim-unit, in the form of a Magic ext2spice netlist of one C1 unit; not extraction output

X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=21.82 w=21.82
C0 top bottom 40.25f
C1 bottom top 2.2f
C2 top VSUBS 2.25f
C3 bottom VSUBS 11.1f $ **FLOATING
