# sizes follow the schematics; transistors are {w_finger l nf}, resistors {w l}, capacitors their side in um
set fdbuf {
    m1 {4 0.35 2}  m4 {4 0.35 26}
    input {20 0.3 25}
    m10 {6 0.5 11}  m12 {4 0.5 4}  m14 {5 0.3 8}  m16 {4 0.35 18}
    r1 {0.35 215}  r3 {1.41 6}  r5 {1.41 11.1}  r7 {0.35 500}  r8 {1.41 42.5}
    c1 32  c3 19  c5 22
}
set cmfb {
    m1 {4 0.35 2}  m2 {4 0.35 6}  m3 {4 0.5 4}  m5 {4 0.5 2}
    r1 {0.35 215}  r3 {1.41 85}
    c1 7
}
set rtune {
    m1 {4 2 1}
    r1 {1.41 56.6}
    r2 {0.35 800}
    c1 10
    segment 60
}

# lph_network: units of each side in order, each {a b}; capacitor units of the side's
# block and the floating capacitor of each side as {top bottom}
set network {
    p {{inp ap} {inp ap} {inp ap} {ap r2p_0_1} {r2p_0_1 bufp} {ap r2p_1_1} {r2p_1_1 bufp}
       {ap r2p_2_1} {r2p_2_1 bufp}}
    n {{inn an} {inn an} {inn an} {an r2n_0_1} {r2n_0_1 bufn} {an r2n_1_1} {r2n_1_1 bufn}
       {an r2n_2_1} {r2n_2_1 bufn}}
}
set caps {
    side 21.82
    count 143
    columns 10
    floating_gap 2.0
    c1_nets {p {top ap bottom outp} n {top an bottom outn}}
    c2_units {p {bufn bufp} n {bufp bufn}}
}
set rtune_row_count 2
set res_segment 90.0

set here [file dirname [file normalize [info script]]]
source $here/place.tcl
source $here/leaves.tcl
source $here/caps.tcl
source $here/section.tcl

set output build/layout
file mkdir $output
snap internal
drc off

draw_fdbuf
draw_cmfb
draw_rtune rtune 0
draw_rtune rtune_dummy 1
draw_section

foreach cell {fdbuf cmfb rtune rtune_dummy lph_caps lowpass_high_q} {
    load $cell
    save $output/$cell
}
quit -noprompt
