# Third harmonic at 400 mVpp

## Failure

At tt the trimmed filter gives -49.3 dBc of HD3 at 400 mVpp differential output (schematic, `signoff run`), against a row of -50 dBc, and -44.2 dBc at ss_cold and -39.4 dBc at ff_cold.

## Cause

With the three buffers replaced by ideal unity followers in a copy of the netlist (a diagnosis only, run through `benches/hd3.py`), the filter gave -46.5 dBc at tt, and with the rtune FETs replaced by fixed resistors of their conductance at rest it gave -79 dBc with either buffer (`doc/notes/fdbuf-noise.md`), so the distortion comes from the tuning FETs. A triode FET whose terminals move together is linear to square-law accuracy in a balanced circuit, because its quadratic term is common mode. What is left is the body effect and the mobility terms, which grow as the overdrive falls against the swing at the FET's terminals. The highpass nodes carry the largest swing (about 570 mVpp differential since the highpass R1 became one unit in six), and at ff_cold the trim leaves only 0.07 V of overdrive over the swing. A lower swing alone did not help at tt (-49.1 to -49.3 dBc), which points at the lowpass_high_q, whose R2 nonlinearity reaches the output through the same Sallen-Key gain as its noise.

## Fix

Not made yet. The overdrive after trim is the lever, and it is bound at the other end by the vtune headroom at ss_hot (`doc/notes/corner-tuning-range.md`), so the FET's share and size, the code range and the swing at the highpass nodes must be chosen together. The row stands in `signoff/pending`.
