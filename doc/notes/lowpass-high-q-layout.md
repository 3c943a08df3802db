# Layout of the high-Q lowpass section

## Floorplan

The section is drawn in Magic by `layout/lowpass_high_q.tcl` with the kit's device generators. The sizes and counts at the top of the script must follow the schematics, and LVS names the device that no longer does. Every port is labelled on metal in the top cell.

The script reads the network from the synthesis netlist (`spice/lph_network.spice`): the unit side, the C1 units a side and the floating C2 units a half, so a new synthesis is drawn without editing the script. With the network of the noise placement (design note "Input noise above the row", attempt 7) the C1 arrays hold 145 units of 23.39 µm a side, with their met3 bottom plates on outp and outn, and C2 is four floating units of the same size, two a half. The section measures 0.378 mm² (lowpass_high_q.area_um2 from `signoff run signoff/lowpass_high_q.toml --only drc,lvs`, which passes DRC and LVS on this drawing); the arrays take most of it, which is why the section stays above the 0.12 mm² budget. The first draw, with the first network, had 143 units of 21.82 µm and measured 610 × 589 µm (0.359 mm²). With the high-gain cmfb (design note "Output common mode of the sections", section "Offset under mismatch") the section measures 0.411 mm² (`signoff run signoff/lowpass_high_q.toml`), because the cmfb grew from its wider pair, its larger bypass capacitors and the 6.1 pF of its cmc zero.

| block | place | reason |
|---|---|---|
| C1 arrays | left (outp) and right (outn) of the axis, mirrored, each with a dummy ring | they cover the rtune rows and leave every slot over a MIM of the cells below empty |
| C2 halves | next to the axis in the first row of the arrays | short bufp and bufn connections to the strip at the top |
| rtune rows | top, two rows of p and n units interleaved between dummies | the network's own nodes are the only wiring under the arrays |
| cmfb | on the axis below the rtune rows, in the gap between the two arrays | no array over its sense node or its output |
| cmfb's cmc zero (R5, C3, C4) | a row of its own at the bottom of the cmfb, the capacitor in two halves on either side of the cmc lane | no met3 bottom plate under that lane |
| fdbuf | on the axis at the bottom, in a hole of the arrays that is as wide as the cell | no array over xp, xn, the tails, cmc or cmc_filtered |

In the fdbuf each of the four input devices (XM6 to XM9, 500/0.3 µm) is split into two halves of 25 fingers at 10 µm, one in each of two rows, placed point-symmetrically so that all four share one centroid. The rest of the buffer and the cmfb are mirrored about the section's axis, with the unpaired devices on it.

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

The cmfb was moved next to the fdbuf's cmc devices, both cells were taken out from under the arrays, the arrays were put over the rtune rows, and the bias nets were routed apart from the outputs as described above. Wiring capacitance of the extracted section, with the current fdbuf (netlist of `signoff run signoff/lowpass_high_q.toml`):

| net | first extraction | now | main couplings now |
|---|---|---|---|
| cmc | 423 fF | 26 fF | vss 18 fF, no output above 1 fF |
| xbuf_cmc_filtered | 187 fF | 145 fF | vss 97 fF, xbuf_xp 13 fF |
| xcm_sense | 64 fF | 36 fF | vss 21 fF, outp 5 fF, outn 5 fF |
| xbuf_xp, xbuf_xn | 432 fF, 434 fF | 372 fF, 387 fF | gp or gn 97 fF, tails 79 to 99 fF |
| drivep | 187 fF | 201 fF | xbuf_zp 47 fF, outp 46 fF, no bias net |
| ib_buf to the outputs | 81 fF | under 1 fF | |
| ib_cm and vcm to the outputs | 25 fF | 5 fF | |

The xp and xn loads are now almost all inside the fdbuf: the input pairs' drain and source stripes and the perimeter of the Miller capacitors.

DRC (KLayout and Magic), LVS and the planted gate-strap fault pass.

## Common-mode margin

The section's loops are judged on the extracted section inside the whole filter, the worst of the code in use and codes 0 and 31 (`signoff run signoff/lowpass_high_q.toml`, rows phase_margin and phase_margin_cm). Code 0 is the worst at every corner.

| loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common mode | 58.9° | 57.4° | 63.6° | 54.2° | 60.2° |
| differential | 51.7° | 50.0° | 54.2° | 47.9° | 52.8° |

The common-mode loop crosses over at 13.2 MHz at tt and 17.3 MHz at ff_cold, the differential loop at 75 and 94 MHz (code 0). On the schematic the filter reads 71.8° common mode and 57.5° differential for this section at ff_cold (`signoff sim signoff/aarband.toml stability --corner ff_cold`), and the ac bench at tt still meets every row (centre frequency +0.53%, bandwidth 1.063 MHz, centre gain +0.05 dB, lowpass_high_q output common mode +2.31 mV, `signoff sim signoff/aarband.toml ac --corner tt`). The networks, the tap string, the rest table and the centre curve rebuilt by `make generated` are the committed ones.

The filter's own configuration now runs the section extracted in every bench. In CI on commit 4027536 it meets every row but input_noise, common_mode_drift and trim_prediction, which were missed with the schematic too, and the trimmed centre frequency spans -0.66 to +2.51% over the corners (README and datasheet).

These figures come from the fdbuf whose fast cmc share is half of its first size (design note "Output common mode of the sections"). No further change of the fdbuf or the cmfb was made for the layout.

### Before the cmc share was halved

With the first fdbuf load (fixed share 50/0.5 µm, cmc share 32/0.5 µm) the same floorplan missed the common-mode row at four corners (`signoff run signoff/lowpass_high_q.toml`, extracted):

| loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common mode | 39.6° | 38.1° | 46.4° | 33.8° | 40.4° |
| differential | 51.4° | 50.1° | 53.3° | 47.9° | 51.9° |

The filter was then simulated with the extracted section, and its ac bench at tt read a centre frequency error of +0.85%, a bandwidth of 1.017 MHz, a centre gain of -0.25 dB and a lowpass_high_q output common mode of +1.23 mV.

Groups of the extracted wiring capacitance were moved between vdd and vss, one group at a time, and the section's stability bench was run at tt with that fdbuf:

| wiring left out | common mode | differential |
|---|---|---|
| none | 39.6° | 51.4° |
| the fdbuf tail nodes (taila, tailb) | 49.8° | 53.1° |
| their capacitance to vss only | 44.8° | 51.4° |
| every net outside fdbuf and cmfb | 45.3° | 60.6° |

Each tail node carries about 100 fF of n-well to substrate, because the input pairs' body is their tail, and about 180 fF to the drains and 40 fF to the gates. The schematic holds none of it, and the current extraction still has it (98 and 104 fF to vss). A rise of the output common mode lifts both tails through the feedback inputs, the tail capacitance takes current from the pairs, and less current reaches xp and xn, which lets the outputs rise further. The tails thus form a fast positive path around the cmfb. The n-well of a pair half is set by the device and its guard ring (16.4 × 11.8 µm), and without the ring it shrinks by only 14%. The wiring outside the two cells cost 5.7° of common-mode and 9° of differential margin. Part of it is the outputs' own load, the C1 bottom plates (about 1.6 pF a side to substrate), which the synthesis holds but the schematic does not, and the rest is spread over the network nodes under the arrays.

The halved cmc share halves the common-mode loop gain at crossover, and the loop keeps 54° or more at every corner with the tail path still in place. Neither the tails' n-well nor the cmfb was changed for it.

## Wiring capacitance over the MIM arrays

Magic's extraction with the kit's tech file puts every metal4 over metal3 overlap above a MIM between the capacitor's plates as wiring capacitance, 4.2% on top of the device (42.45 fF on one 21.82 µm unit against the model's 965.4 fF, `make mim-unit`, design note "Wiring capacitance over a MIM unit"). The filter is judged on the extraction as it is. Every figure of the filter's configuration (`signoff/aarband.toml`) and of the section's own configuration carries it, because lowpass_high_q runs extracted in each of their benches; the other two sections run from their schematics and do not. The model bench reads the wiring capacitance of the drawn section's network nodes from the same extracted netlist, this share among it, so the model follows the extracted transistors (model_agreement). The synthesis does not hold it, so the untrimmed centre of the filter sits lower than the synthesis gives (-3.9% at tt, code 16, ac bench on commit dda7e50), and the trim takes that up. Figures marked "schematic" in the notes do not carry it.

## Redrawn with the noise placement

With the new network (145 C1 units of 23.39 µm a side, four floating C2 units) the section's own configuration meets both loops at ff_cold, its worst corner before: 52.7° differential and 61.2° common mode (`signoff sim signoff/lowpass_high_q.toml stability --corner ff_cold`, extracted, on commit dda7e50). The filter with the section extracted reads 53.1° and 62.1° for the same loops (`signoff sim signoff/aarband.toml stability --corner ff_cold`). The other corners are in the CI run that the README names.
