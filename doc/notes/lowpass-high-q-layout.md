# Layout of the high-Q lowpass section

## Floorplan

The section is drawn by `layout/lowpass_high_q.tcl` and is 610 × 589 µm (0.359 mm², lowpass_high_q.area_um2 from `signoff run signoff/lowpass_high_q.toml`). The C1 arrays, 143 units of 21.82 µm a side with their met3 bottom plates on outp and outn, take most of it, which is why the section stays above the 0.12 mm² budget.

| block | place | reason |
|---|---|---|
| C1 arrays | left (outp) and right (outn) of the axis, mirrored, each with a dummy ring | they cover the rtune rows and leave every slot over a MIM of the cells below empty |
| C2 halves | next to the axis in the first row of the arrays | short bufp and bufn connections to the strip at the top |
| rtune rows | top, two rows of p and n units interleaved between dummies | the network's own nodes are the only wiring under the arrays |
| cmfb | on the axis below the rtune rows, in the gap between the two arrays | no array over its sense node or its output |
| fdbuf | on the axis at the bottom, in a hole of the arrays that is as wide as the cell | no array over xp, xn, the tails, cmc or cmc_filtered |

The arrays also leave the channel above the cmfb bare, except for the outer dummy column, which joins the bottom plate above and below it. That channel takes the cmfb's bias (ib_cm) and vcm out to the trunks.

## Routing

Every cell is built by the same row and channel router (`layout/place.tcl`). Trunks stand at the sides of a cell in the order of its sides list, from the rows outwards, and each channel orders its tracks the same way, so vss and vdd are placed between the bias nets and the signals. A net can instead run on a metal3 lane. A lane joins the net's tracks at one x and ends at the top or bottom edge of the cell, where it is labelled as the port.

| net | route |
|---|---|
| cmc | lane at the axis from the cmfb's lower edge to the fdbuf's upper edge, across one channel. In the fdbuf the M12 and M13 gates sit next to each other below the resistor row and share one channel with the end of R7. |
| xcm_sense | lane at the axis of the cmfb, from the channel under C1 and C2 to the M3 gate |
| outp, outn of the cmfb | lanes at the cmfb's sides to its lower edge, into the channel that carries the fdbuf's outputs |
| ib_cm, vcm | the cmfb's upper channel, which carries no output, and trunks between vss and vdd |
| ib_buf | lane at the left of the fdbuf to its lower edge, then a channel of its own under the fdbuf |

## Resistors

The cmfb's 85 µm degeneration resistors and the 56.6 µm resistor of the rtune unit are drawn as single pieces (res_segment 90 µm and the rtune segment 60 µm). The schematic's resistor ratios rest on one head each, and every extra piece adds a head. The first draw, with 21.25 µm pieces, moved the section's output common mode from +1.3 to +6.6 mV (extracted, ac bench at tt).

## First extraction

The first layout placed the cmfb and the fdbuf under the C1 arrays, with the rtune rows below the arrays. It passed DRC and LVS, but the extracted section broke the section's common-mode loop in the filter (`signoff sim signoff/aarband.toml stability --corner tt`, extracted section at tt):

| loop | schematic | first extraction |
|---|---|---|
| lowpass_high_q common mode | 60° | -57.5° |
| lowpass_high_q differential | 61° | 52.5° |

cmc carried 423 fF of wiring (166 fF to vss, 59 fF to outp, 48 fF to outn). Its route went out to the trunks at both sides of the section and under the arrays, whose bottom plates are outp and outn. The load set a pole near 9 MHz, and the coupling fed the output common mode straight into the gates of M12 and M13, ahead of the cmfb. The fdbuf's bias input ib_buf was coupled to the outputs as well (44 fF to outp, 24 fF to outn and 12 fF to drivep), which feeds the output common mode into the tail currents.

## Fix and results

The cmfb was moved next to the fdbuf's cmc devices, both cells were taken out from under the arrays, the arrays were put over the rtune rows, and the bias nets were routed apart from the outputs as described above. Wiring capacitance of the extracted section (`signoff extract signoff/lowpass_high_q.toml lowpass_high_q`):

| net | first extraction | now | main couplings now |
|---|---|---|---|
| cmc | 423 fF | 31 fF | vss 20 fF, no output above 1 fF |
| xbuf_cmc_filtered | 187 fF | 142 fF | vss 97 fF, xbuf_xp 12 fF |
| xcm_sense | 64 fF | 36 fF | vss 21 fF, outp 5 fF, outn 5 fF |
| xbuf_xp, xbuf_xn | 432 fF, 434 fF | 372 fF, 387 fF | gp or gn 97 fF, tails 79 to 99 fF |
| drivep | 187 fF | 201 fF | xbuf_zp 47 fF, outp 46 fF, no bias net |
| ib_buf to the outputs | 81 fF | under 1 fF | |
| ib_cm and vcm to the outputs | 25 fF | 5 fF | |

The xp and xn loads are now almost all inside the fdbuf: the input pairs' drain and source stripes and the perimeter of the Miller capacitors.

Phase margins with the extracted section, the worst of the code in use and codes 0 and 31. The section's own configuration (`signoff run signoff/lowpass_high_q.toml`) gives:

| loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common mode | 39.6° | 38.1° | 46.4° | 33.8° | 40.4° |
| differential | 51.4° | 50.1° | 53.3° | 47.9° | 51.9° |

In the whole filter (`signoff sim signoff/aarband.toml stability`) the lowpass_high_q rows read 39.6° and 51.4° at tt and 33.8° and 48.0° at ff_cold.

The ac bench at tt reads a centre frequency error of +0.85%, a bandwidth of 1.017 MHz, a centre gain of -0.25 dB and a lowpass_high_q output common mode of +1.23 mV. DRC (KLayout and Magic), LVS and the planted gate-strap fault pass.

## Remaining common-mode margin

The common-mode loop still misses the 45° row, and little of what remains is in the routing. Groups of the extracted wiring capacitance were moved between vdd and vss, one group at a time, and the section's stability bench was run at tt:

| wiring left out | common mode | differential |
|---|---|---|
| none | 39.6° | 51.4° |
| the fdbuf tail nodes (taila, tailb) | 49.8° | 53.1° |
| their capacitance to vss only | 44.8° | 51.4° |
| every net outside fdbuf and cmfb | 45.3° | 60.6° |

Each tail node carries about 100 fF of n-well to substrate, because the input pairs' body is their tail, and about 180 fF to the drains and 40 fF to the gates. The schematic holds none of it. A rise of the output common mode lifts both tails through the feedback inputs, the tail capacitance takes current from the pairs, and less current reaches xp and xn, which lets the outputs rise further. The tails thus form a fast positive path around the cmfb. The n-well of a pair half is set by the device and its guard ring (16.4 × 11.8 µm), and without the ring it shrinks by only 14%. The wiring outside the two cells still costs 5.7° of common-mode and 9° of differential margin. Part of it is the outputs' own load, the C1 bottom plates (about 1.6 pF a side to substrate), which the synthesis holds but the schematic does not, and the rest is spread over the network nodes under the arrays. The common-mode loop therefore needs a circuit change in the fdbuf or the cmfb, checked on the extracted section.
