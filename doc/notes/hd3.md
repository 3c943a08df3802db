# Third harmonic at 400 mVpp

## Failure

With the first rtune FET (3.2/2 µm) the trimmed filter gave -49.3 dBc of HD3 at 400 mVpp differential output at tt (schematic, `signoff run`), against a row of -50 dBc, and -44.2 dBc at ss_cold and -39.4 dBc at ff_cold.

## Cause

With the three buffers replaced by ideal unity followers in a copy of the netlist (a diagnosis only, run through `benches/hd3.py`), the filter gave -46.5 dBc at tt, and with the rtune FETs replaced by fixed resistors of their conductance at rest it gave -79 dBc with either buffer (design note "Buffer noise, input capacitance and distortion"), so the distortion comes from the tuning FETs. A triode FET whose terminals move together is linear to square-law accuracy in a balanced circuit, because its quadratic term is common mode. What is left is the body effect and the mobility terms, which grow as the overdrive falls against the swing at the FET's terminals. The highpass nodes carry the largest swing (about 570 mVpp differential since the highpass R1 became one unit in six), and at ff_cold the trim leaves only 0.07 V of overdrive over the swing. A lower swing alone did not help at tt (-49.1 to -49.3 dBc), which points at the lowpass_high_q, whose R2 nonlinearity reaches the output through the same Sallen-Key gain as its noise.

## Fix

The FET was narrowed to 2.6 µm, which raises its overdrive at tt from about 0.45 to 0.55 V. HD3 is now -54.2 dBc at tt, -55.9 at ff_hot and -60.1 at ss_hot, but still -49.4 at ss_cold and -42.6 at ff_cold (schematic, `signoff run`). The narrower FET costs tuning range at ss_hot (design note "Tuning range at the slow and fast corners"), so the cold corners stay open in `signoff/pending` with the overdrive row.
