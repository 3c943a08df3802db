# Wiring capacitance over a MIM unit

## Bench

The one-unit bench draws one C1 unit of lowpass_high_q, a cap_mim_m3_1 of 21.82 × 21.82 µm, with the section's own procedures (`mim`, `lay::place` and the via4 pad that joins a used unit's top plate to metal5), labels its two plates and extracts it with Magic and the kit's tech file, keeping every coupling capacitance. The runner (`benches/blocks/mim_unit.py`) reads the capacitance between the plates from that netlist and sets it beside the model value, which comes from an ngspice AC analysis of the kit's device at 1 MHz, tt and 27 °C (`benches/blocks/mim_unit.sp`). `make mim-unit` does both and writes `build/layout/mim_unit.txt`.

The runner exits non-zero when the extraction is missing, when it holds anything but one 21.82 µm MIM between the top and bottom labels, when no capacitance lies between the plates or a value cannot be read, and when the model deck fails or prints no positive `model_f`.

## Results

From `make mim-unit` (extracted layout of one unit, and the model):

| figure | value |
|---|---|
| model value, ngspice AC | 965.4 fF |
| area alone at 2 fF/µm² | 952.2 fF |
| wiring capacitance between the plates, extracted | 42.45 fF |
| extra over the model | 4.40 % |
| top plate to substrate, extracted | 2.26 fF |
| bottom plate to substrate, extracted | 11.13 fF |

The extra capacitance is the metal4 of the top-plate contact over the metal3 bottom plate, which Magic sees because its sky130A tech file keeps the MIM layers off the plane order. It lies in parallel with the device, so every figure of the drawn section carries it. The model's own value is 1.4% above the area figure because the kit widens both sides by the metal3 bias and adds a perimeter term.

## Failures

| failure | cause | fix |
|---|---|---|
| The bottom plate came out as an internal node of the unit | a label in the top cell attaches only to paint of the top cell, and the plate is painted in the subcell | a metal3 tab in the top cell carries the label |
| A tab over the plate moved the bottom plate's substrate capacitance from 11.1 to 6.2 fF | the overlap of the tab and the subcell's plate was extracted as an interaction area | the tab abuts the plate's free edge |
| With the cell flattened before extraction, the MIM sat between an internal node and the bottom plate, 0.67 fF from the top label | most likely the via4 pad's metal4, merged into the contact in one cell, no longer joined the top plate | the unit stays a subcell, as in the section |
| Magic wrote the top cell's extraction file into the folder it was started from | the cell had been saved under a path and was extracted by name | the script saves and extracts from inside the output folder |
