# Layout of the high-Q lowpass section

## Floorplan

`layout/lowpass_high_q.tcl` draws the section in Magic with the kit's device generators. The sizes and counts sit at the top of the script and must follow the schematics, and LVS names the device that no longer does. The script places three blocks under the capacitor arrays:

| block | arrangement |
|---|---|
| fdbuf | each of the four input devices (XM6 to XM9, 500/0.3 µm) is split into two halves of 25 fingers at 10 µm, one half in each of two rows, placed point-symmetrically so that all four share one centroid; the rest of the buffer is mirrored about the section's axis with the unpaired devices on the axis |
| cmfb | mirrored about the same axis |
| rtune | two rows of nine units between dummies whose every node is on vss, p and n units alternating, each unit with its two bootstrap MIM squares and its feed resistor |
| C1, C2 | two mirrored blocks of 21.82 µm units (143 a side for C1, the floating C2 halves in their own columns beside the axis) with dummy rings, over the devices, with holes where the leaf cells' own MIMs are |

Every port is labelled on metal in the top cell. Resistors are drawn as single pieces where the schematic has one device, because the schematic's ratios rest on one head each.

## Failures

The first draw split every res_high_po longer than 27 µm into pieces joined by metal, each piece with its own heads. The cmfb's 85 µm diode resistor became four 21.25 µm pieces, exactly four of the buffer's cmc-share resistor, while the schematic, on which the output common mode was centred, has one head. With the section extracted the filter's lowpass_high_q output common mode moved from +1.3 to +6.6 mV at tt (ac bench through `signoff sim`). Drawing those resistors as single pieces (`res_segment` 90 µm, 60 µm in the unit) brought it back to +1.2 mV.

Extracted, the section's common-mode loop fails. In the whole filter at tt its phase margin is -54° (schematic 75°) and at ff_cold -65° (schematic 72°), stability bench through `signoff sim`. The extracted netlist puts 423 fF of wiring on cmc, of which 166 fF to vss and 107 fF to outp and outn, because cmc runs from the cmfb to the buffer's load devices under the C1 array, whose bottom plates are the outputs. That adds a pole near 9 MHz to the common-mode loop and feeds the output common mode straight into cmc. The direct path has the wrong sign: a rise of the outputs lifts cmc through the coupling, the load devices then draw more, the first stage falls and the output stage pushes the outputs further up, while the loop through the cmfb pulls them down. Into the cmc node's 24 kΩ the 107 fF is about half of the loop's own path near its 30 MHz crossover. Halving the cmc share of the load (design note "Output common mode of the sections") did not change that, because the coupling acts on the same node. With the extracted section in the whole filter the loop oscillates, and hd3, channel_gain and channel_rejection fail (`signoff run` of the filter with the section's layout key). The fix is in the floorplan: the cmfb beside the buffer's load devices, so that cmc is short and not under the array, or a grounded shield between the array and cmc. Until then the filter's configuration simulates the section's schematic, the section's own configuration judges it extracted, and both stand in `signoff/pending`.

## Area

signoff gives 360,400 µm² for the drawn section (`signoff run signoff/lowpass_high_q.toml`), against the plan's 0.12 mm². The C1 array alone is 2 × 143 units of 21.82 µm, 0.136 mm² of MIM before pitch and dummies, which the synthesis sizes for the noise row, so the plan's figure cannot hold it. The first draw, with the unit's resistor in two pieces, put the rtune rows under the arrays and measured 273,140 µm². With the resistor in one piece the unit is taller and the two rows now stand below the arrays, which is most of the difference and is left to the floorplan that moves cmc.
