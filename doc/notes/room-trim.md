# Drift after one trim at room temperature

## Failure

A part is trimmed once, at 27 °C. The ac bench finds that code with the corner's process, supply and passives and keeps it at the corner's temperature (`fc_room_trim_err_pct`). With the first rtune FET the centre then landed +3.5% high at ss_cold and -3.3% low at ff_hot, where the code found at the corner's own temperature landed within 1.4% (schematic, `signoff run`). With the present 2.6 µm FET it lands +4.0% at ss_cold and -4.3% at ff_hot.

## Cause

The servo removes the FET and supply terms, but every branch still follows the res_high_po sheet resistance and its temperature coefficient, and the capacitors do not move to cancel it. From 27 °C to -40 °C the unit conductance falls and the centre rises by about 3.5%; to 85 °C it falls by about 3%. With up to 1% of quantisation on top, one trim cannot hold 3% at both ends.

## Fix

Not made yet. The bridge reference must carry the opposite temperature coefficient, for example a reference resistor that combines kit resistors of opposite temperature coefficients, so that the servo makes the unit conductance flat over temperature. The project row `centre_frequency_room_trim` holds every corner to ±3% with the code found at 27 °C, and stands in `signoff/pending`.
