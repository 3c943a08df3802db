Design review findings
======================

The findings of the design review of the Aarband plan were made by reading the plan against the specification before any circuit existed, and a second reading of the plan added two cases about the trim. This table keeps each finding with the fix that the design carries and the row, bench or run that covers it. A finding whose cover is not built yet says so and stands in ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - Sallen-Key resistor noise reaches the section input with a gain near 2Q, which the first noise budget left out.
     - blocks input_noise
     - The impedance level comes from ``model/synthesis.py``, which sizes every R as rtune counts and every C as MIM units against an 85 nV/√Hz target with the buffers included, and prints the noise by contributor.
     - ``input_noise`` row (noise bench, every corner) and the synthesis printout. The row is not met yet at tt; the figure and its cause are in ``signoff/pending`` and in design note "Input noise above the row". The model's noise budget is not built yet.
   * - 2
     - The highpass resistor rules contradicted each other.
     - minor
     - Q = 2 in a unity-gain highpass needs R2 ≥ 16·R1; the highpass uses 1 kΩ and 16 kΩ (one unit in four parallel, four in series).
     - Section table printed by ``model/synthesis.py``.
   * - 3
     - PMOS input pairs did not fit the input stack at vcm = 0.25·VDD.
     - blocks every row at ss
     - vcm = 0.18·VDD from the bias divider, pfet_01v8 input pairs of 500/0.3 µm near weak inversion, which keep 0.14 V across their tails at ss, -40 °C and 1.62 V with one output at 0.13 V (fdbuf block deck), and internal swing held below 650 mVpp by the synthesis.
     - hd3 and function rows at ss_cold and ss_hot, and the fdbuf block deck at ss, -40 °C. The crossings run is not built yet.
   * - 4
     - The untrimmed spread and the trim step left out the tuning FET.
     - blocks centre_frequency
     - The replica servo makes every branch conductance Gu·ratio(code), so only the resistor and capacitor spread is left for the trim.
     - ``centre_frequency`` and ``untrimmed_centre_frequency`` rows at every corner. The model's trim table is not built yet.
   * - 5
     - One reading at code 16 could not choose the code across temperature.
     - blocks centre_frequency
     - Same servo: fc(code)/fc(16) is a ratio of res_high_po geometry at every corner.
     - ``centre_frequency`` at every corner, ``centre_frequency_mismatch`` and ``centre_frequency_room_trim`` (case 1 below). The crossings run is not built yet.
   * - 6
     - A transmission-gate tree could not pass a mid-rail vtune.
     - risks channel_rejection
     - The string sits at vcm level, the tap tree is nfet only and passes the tap to the servo input, and the tuneamp drives vtune.
     - Function bench from a supply ramp at every corner and ``phase_margin_tuning_loop``.
   * - 7
     - HD3 fails where the tuning FETs sit near threshold after trim.
     - blocks hd3 at ff_cold
     - The FET carries about 70% of a branch at typical, and the ac bench prints the least overdrive over the swing after trim.
     - ``hd3`` row at every corner and the project row ``tuning_overdrive`` (ac.vov_min_v ≥ 0.15 V). The crossings run is not built yet.
   * - 8
     - A string across VDD moved the trimmed centre with supply and temperature.
     - risks the one-trim promise
     - The string spans only the bridge around vcm, so the servo removes the supply and FET terms and the resistor's temperature coefficient is what is left.
     - ``centre_frequency_room_trim`` holds a part to the code found at 27 °C. The model's drift figure and the datasheet are not built yet.
   * - 9
     - The plan said the lowpass pair stays within 0.2 dB of its DC gain.
     - minor
     - The plan now says the pair never rises above its DC gain.
     - Nothing to run.
   * - 10
     - The fixes of findings 4 to 8 add a feedback loop (tuneamp and bridge) whose stability and start-up must be shown.
     - blocks every row if the loop rings or sticks
     - The loop is opened at vtune between ``tuning_servo`` and ``tuning_bridge`` in the stability bench. The bridge's second servo, which holds the string middle at vcm, is inside ``tuning_bridge``.
     - ``phase_margin_tuning_loop`` row and the function bench from a supply ramp.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Case
     - What was run and what the design does
     - Covered by
   * - 1
     - A part is trimmed once at 27 °C, but the trimmed benches chose a new code at each corner's own temperature, so a drift of the trimmed centre over temperature could pass unseen.
     - The ac bench also finds the code at 27 °C with the corner's process, supply and passives and keeps it at the corner's temperature. The case holds: that code lands +4.0% at ss_cold and -4.3% at ff_hot, where the code found at the corner's own temperature lands within 1.5% (schematic, ``signoff run``). The res_high_po temperature coefficient is what the servo leaves, and the temperature-compensated bridge reference is not built yet (design note "Drift after one trim at room temperature").
     - Project row ``centre_frequency_room_trim`` (±3%) at every corner, listed in ``signoff/pending``.
   * - 2
     - Finite buffer bandwidth makes the centre grow less than the conductance, so a step chosen from the ratio table alone lands high for fast passives and low for slow ones.
     - The case holds: at ff_hot the trimmed centre landed 1.6% above the ratio-table prediction and at ss_cold 0.6% below it (schematic, ac bench). ``code_for`` now places the reading on the synthesis model's curve of centre frequency against a common conductance scale, with the 1 kΩ source, the 2 pF loads, the buffer's measured open loop and the rtune parasitics, and steps along that curve. The prediction error is now -0.01% at tt, +0.08% at ss_cold and +0.14% at ff_hot; ss_hot and ff_cold miss from the tuning range limit (design note "Tuning range at the slow and fast corners").
     - Project row ``trim_prediction`` (trimmed centre within ±0.5% of the predicted one) at every corner, and unit tests of ``code_for`` with a bent curve.
