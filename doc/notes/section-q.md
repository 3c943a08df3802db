# Centre gain and section Q

## Failure

With the capacitors sized for ideal one-pole followers, the trimmed filter lost its peaking. With the first buffer it gave -1.3 dB at the centre and 1.16 MHz of bandwidth at tt, against +0.6 dB and 1.03 MHz in the synthesis (schematic, `benches/ac.py`). With the lower-noise buffer the centre gain reached -2.003 dB at ss_hot, outside the -2 to +1 dB row (schematic, `signoff run`).

## Cause

The two Q = 2 sections lose Q to what the sizing left out. In a copy of the netlist with ideal unity followers in place of the buffers, the highpass output was still 0.9 dB and the filter output 1.5 dB below the sizing model at 3 MHz (a diagnosis through a plain ngspice run, not a bench). That points at the networks. Each rtune unit behaves as an RC line of about 70 fF, mostly the FET channel to its gate (two-port of one unit at 3 MHz, plain ngspice). The buffer adds its output impedance and, after the noise work, 73 fF of input capacitance. The highpass had no margin at all, because Q = 2 with equal capacitors needs R2/R1 = 16 exactly, so any loss at its buffer input came straight off its Q.

## Fix

`model/synthesis.py` now holds the buffer's measured open loop (gain, output impedance and input capacitance from an open-loop fdbuf deck) and each branch as an RC line, and fits the capacitors with that model. The highpass R1 became one unit in six (R2/R1 = 24), which leaves Q headroom and lowers the highpass swing from about 690 to 570 mVpp in the model. The model now predicts 2.996 MHz and +0.61 dB for the drawn units. The filter gives +0.30 dB and 1.04 MHz at tt and 0.21 to 0.70 dB over the five corners (schematic, `signoff run`). The fitted lowpass_high_q capacitors take 0.13 mm², above the plan's 0.12 mm² for that section's core, which the layout must settle.
