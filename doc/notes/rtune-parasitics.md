# Parasitic capacitance of the rtune unit

## Design

The bootstrapped rtune unit (design note "Gate bootstrapping of the rtune unit") loads the networks in two ways. Its two MIM halves put capacitance across the unit (across_f), and whatever part of the gate node does not follow the terminals appears at each end (end_f), mostly the channel's capacitance to the body and the feed resistor's capacitance to substrate. The synthesis holds both and refits the capacitors around them. Smaller halves lower across_f but let the gate follow less, which raises end_f and the unit's HD3. A shorter FET lowers end_f because its gate area falls with the square of the length at a fixed W/L, but it loses rest overdrive at the fast cold corner.

The cell keeps its 10 × 10 µm halves and its 4/2 µm FET. The smallest halves that hold the unit's HD3 at -61 dBc or better at every corner and crossing in the block testbench are 8 µm squares with L = 2 µm, and they do so with no margin (-61.0 dBc at ff_cold). Neither they nor 9 µm squares lower the synthesis model's noise by more than the scatter of its fit, so the change was not made.

## Results

Each row is one cell size. across_f and end_f come from the unit deck of the synthesis (`benches/blocks/rtune_ac.sp`) at tt with a copy of the netlisted cell resized, and the noise is that of the synthesis model (`model/synthesis.py`) refitted with that deck's log. The HD3, the rest overdrive and the follow ratio h come from the block testbench, `python3 benches/blocks/rtune_unit.py --wplain 4 --cap SIDE --lfet L --wfet W`, over its twelve cases (the five corners and seven crossings, each at the code of the 27 °C trim). Every figure is from the schematic. The HD3 runs carry the bottom plates' substrate capacitance that the runner adds, and the capacitance runs leave it out, as the synthesis does. At L = 1.5 and 1 µm the width was set so that vtune at ss, 85 °C, 1.62 V, high passives and code 27 stays within 1 mV of the 1.455 V that the present cell needs there, which keeps the code range.

| halves (µm) | FET W/L (µm) | across_f (fF) | end_f (fF) | synthesis noise (nV/√Hz) | worst unit HD3 (dBc) | next worst (dBc) | HD3 at tt (dBc) | h at tt | h at ff_cold | rest overdrive at ff_cold (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 4/2 | 98.1 | 31.6 | 121.7 | -62.2 (ff_cold) | -62.6 (ss_cold) | -73.3 | 0.949 | 0.943 | 0.163 |
| 9 | 4/2 | 78.5 | 32.2 | 121.1 | -61.7 (ff_cold) | -62.5 (ss_cold) | -73.0 | 0.940 | 0.931 | 0.163 |
| 8 | 4/2 | 60.8 | 33.0 | 119.8 | -61.0 (ff_cold) | -62.4 (ss_cold) | -72.3 | 0.927 | 0.915 | 0.163 |
| 7 | 4/2 | 45.0 | 34.0 | 122.5 | -59.9 (ff_cold) | -62.2 (ss_cold) | -70.8 | 0.909 | 0.894 | 0.163 |
| 6 | 4/2 | 31.1 | 35.1 | 122.2 | -58.4 (ff_cold) | -61.0 (ss, low, -40 °C) | -68.5 | 0.885 | 0.863 | 0.163 |
| 5 | 4/2 | 19.3 | 36.2 | 121.8 | -56.2 (ff_cold) | -58.9 (ss, low, -40 °C) | -65.6 | 0.851 | 0.821 | 0.163 |
| 10 | 3.13/1.5 | 102.2 | 16.9 | 120.3 | -60.5 (ff_cold) | -62.8 (ss_cold) | -73.3 | 0.947 | 0.941 | 0.157 |
| 7 | 3.13/1.5 | 48.9 | 19.5 | 112.2 | -56.3 (ff_cold) | -59.0 (ss, low, -40 °C) | -70.7 | 0.900 | 0.882 | 0.157 |
| 5 | 3.13/1.5 | 23.2 | 21.9 | 111.1 | -50.9 (ff_cold) | -53.5 (ss, low, -40 °C) | -64.8 | 0.824 | 0.785 | 0.157 |
| 10 | 2.24/1 | 97.7 | 20.4 | 121.5 | -55.2 (ff_cold) | -58.2 (ss, low, -40 °C) | -79.2 | 0.945 | 0.939 | 0.137 |
| 7 | 2.24/1 | 44.4 | 23.3 | 110.4 | -50.6 (ff_cold) | -53.8 (ss, low, -40 °C) | -78.7 | 0.893 | 0.871 | 0.137 |
| 5 | 2.24/1 | 18.5 | 25.9 | 112.3 | -44.4 (ff_cold) | -47.6 (ss, low, -40 °C) | -65.7 | 0.797 | 0.729 | 0.137 |

The worst case is ff_cold in every row, where the rest overdrive is least. At L = 2 µm each micrometre off the halves' side costs 0.5 to 2.2 dB there, more as they shrink, and every vtune and headroom is unchanged. A shorter FET costs 1.7 dB at L = 1.5 µm and 7 dB at L = 1 µm with 10 µm halves, because the width that keeps the code range leaves less rest overdrive at ff_cold, and it quarters the gate area at L = 1 µm, which the matching of the replica to the signal units pays for (not simulated).

The synthesis noise does not fall steadily with across_f. Refits with across_f alone changed and end_f held at 31.6 fF read 121.7, 120.8, 123.1, 121.9 and 111.7 nV/√Hz at 98, 78.5, 61, 45 and 19 fF, so the fit scatters by about ±1.5 nV/√Hz and only units under about 20 fF across, or with end_f near 20 fF as well, gain a clear 10 nV/√Hz. The 21 nV/√Hz between the fit with the unit's parasitics and the fit without them (100.5) belongs to across_f and end_f together, since either one alone gives 108 or 113 nV/√Hz. No size in the table reaches the lower noise and keeps its HD3 above -61 dBc.

## Runs

The HD3 study ran `benches/blocks/rtune_unit.py` on twelve cell sizes with every case, and the W search at L = 1.5 and 1 µm ran its ss_hot and ff_cold cases only (W of 3, 3.2 and 3.4 µm, and of 2 to 2.6 µm). The capacitance figures ran `benches/blocks/rtune_ac.sp` once per size at tt in hsa mode, and the synthesis model ran on each log without writing networks. The scratch scripts and logs are kept outside the repository.

The signoff bench `unit` was run on the present cell at two corners (`signoff sim signoff/aarband.toml unit --corner ss_cold` and `--corner ff_cold`, schematic). It takes vtune from the filter's own servo at the code of the 27 °C trim, and reads -61.8 dBc at ss_cold (code 29, vtune 1.311 V) and -68.6 dBc at ff_cold (code 6, vtune 1.233 V). The block testbench solves vtune for the bridge as it was before the temperature reference and uses code 2 with low passives, so its ff_cold case is harsher than the filter's and its ss_cold case 0.8 dB milder. The halves cost 0.2 dB at ss_cold in the block testbench from 10 to 8 µm, so the signoff bench would likely read about -61.6 dBc there with 8 µm halves. That is an estimate, not a run.

Not run: the whole filter (hd3, noise, ac) with any changed unit, the signoff bench `unit` on any size but the present one, the mismatch samples, the tuning loop's phase margin with a smaller gate load, longer feed resistors, and any layout.

## Failures

| failure | cause | fix |
|---|---|---|
| The block testbench read h = 0.922 at tt where the unit deck and the signoff benches see 0.950, and HD3 up to 1.5 dB apart | `rtune_unit.py` ran ngspice without `ngbehavior=hsa`, and the kit's res_high_po then puts twice the end capacitance on each terminal, so the feed resistor loaded the gate more | the runner writes its own start-up file with hsa mode, like the other block runners, and the figures above are from that |
