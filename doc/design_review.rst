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

Cases of the review of the first circuit
----------------------------------------

The first whole filter was reviewed by reading its netlists and benches and by rerunning them, and the revised plan was reviewed by arithmetic. The cases below are those of that review, each with what the design now does and the row or run that covers it. Figures are from the schematic unless they say extracted, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 36 32

   * - #
     - Case
     - Fix and what was run
     - Covered by
   * - 11
     - Every trimmed bench retrimmed at the corner's own temperature, which no test floor can do.
     - Every trimmed bench (ac, noise, hd3, function, stability, unit) finds its code with one AC run at code 16, 27 °C and 1.8 V on the corner's own process and passives (its own files, ``trim_code16``) and keeps it. A bench run under signoff without a temperature fails. The code the corner's own temperature would give is printed as ``own_corner_code`` only. The row ``centre_frequency_room_trim`` is gone.
     - ``centre_frequency`` and every trimmed row; unit tests of the bench helpers.
   * - 12
     - Stability and supply ran at code 16 only.
     - The stability bench is a command bench that trims first and opens every buffer's loops at the code in use and at codes 0 and 31, and the tuning loops at code 16 and the code in use, on the section netlists themselves: every section brings its buffer's drive out apart from the net that it drives, and the filter joins them in ``aarband_core``. A loop with no crossover prints no figure, so its row fails at that corner alone. The supply bench runs the whole filter at tt.
     - Every phase-margin row, judged at three codes.
   * - 13
     - The phase margin measurement took an inverted loop and its conjugate as large margins.
     - ``measure.phase_margin`` rejects a loop whose low-frequency phase is 90° or more from 0° and a loop that leads more than a causal loop of its magnitude can. The stability bench writes raw Tv and Ti and ``measure.middlebrook`` combines them. A two-pole loop opened by double injection in ngspice is a test case, 51.90° against the closed form.
     - Unit tests with T, -T, conj(T), delays and the ngspice case.
   * - 14
     - HD3 was read at 0.371 Vpp at ss_hot, not 400 mVpp.
     - The hd3 bench steps its input from the measured output fundamental and fails outside ±2% of 400 mVpp.
     - ``hd3`` row; unit tests of the fundamental and the step.
   * - 15
     - The trim curve came from typed buffer constants.
     - ``make`` runs the fdbuf open-loop deck and an rtune unit deck, and the synthesis fits its buffer and unit models from them, so the centre curve follows the circuit. The unit deck gives 98 fF across each bootstrapped unit and 32 fF at each end at 3 MHz, which the typed model had as -10 fF and 36 fF, and refitting with it brought the centre gain from -0.54 to +0.03 dB at tt.
     - ``trim_prediction``; the committed centre curve is rebuilt and compared in every signoff run.
   * - 16
     - The output common mode sat 7 to 21 mV off vcm.
     - The fdbuf's whole first-stage load follows cmc at DC (a fixed share gated from cmc through a 0.35 MHz low pass and a fast cmc share of a fifth of the load), so the balance is a ratio of like mirrors, and the cmfb pair is 16/0.5 µm (design note "Output common mode of the sections"). Offsets are -0.4 to +2.7 mV at the five corners (schematic, ac bench through ``signoff sim``).
     - Project rows ``output_common_mode`` (±5 mV) and ``common_mode_drift`` (±1 mV against 27 °C at the same supply, listed at ss_cold).
   * - 17
     - MIM bottom plates were left out and some sat on buffer inputs.
     - The generator puts every bottom plate on the driven side and splits each floating capacitor into anti-parallel halves, and the synthesis holds the plates. The drawn section's plates are extracted.
     - The extracted section in the whole filter.
   * - 18
     - The tuning decks loaded vtune with 7 pF and a comment said 6.5 pF of gates.
     - The tuning block decks load vtune with 46 real units and the comment gives the bootstrapped units' coupling. The rtune text gives the FET length's true reason.
     - ``phase_margin_tuning_loop``.
   * - 19
     - The pending reasons named the wrong code at ss_hot and the wrong cause at ff_cold.
     - The pending list follows the last full run.
     - ``signoff/pending``.
   * - 20
     - The code-16 reading could be clipped with vtune at VDD.
     - The bootstrapped unit's 4/2 µm FET keeps vtune at least 0.14 V below VDD at every corner and the ac bench prints the bridge error at code 16 and at the code in use.
     - Project rows ``bridge_balance`` (±0.1 mV) and ``tuning_headroom`` (50 mV); ``make crossings``.
   * - 21
     - Range and linearity could not both be had by sizing.
     - Gate bootstrapping: two 10 × 10 µm MIM halves from the gate to the unit's terminals and a 0.78 MΩ feed from vtune (design note "Gate bootstrapping of the rtune unit"). The unit's HD3 at the highpass swing is -62 to -73 dBc over the corners against -36 to -56 dBc for a plain unit, and the filter's HD3 is -58.5 dBc or better.
     - ``hd3`` at every corner and the project row ``tuning_unit_hd3`` (-60 dBc) from the unit bench.
   * - 22
     - The res_high_po temperature coefficient survives the servo.
     - ``tuneservo`` drives a temperature-proportional current from two weak-inversion nfets across a resistor into the bridge, and sinks a span that follows neither VDD nor the passives (design note "Tuning loop with the bootstrapped unit and the bridge reference"). The area-ratio pfet pair of the plan was run first and its offset barely follows temperature in the kit's models. The tuned conductance now holds within ±0.26% from -40 to 85 °C and ±0.04% from 1.62 to 1.98 V at the codes in use (tuning drift testbench), against +2.3% and -2.8% before, and the trim's table is the units' conductance at rest at every code, which falls up to 3% below the replica's ratio at low codes. The trimmed centre reads -2.1% to +0.7% over the five corners.
     - ``centre_frequency`` at every corner; ``trim_prediction``; ``make crossings``.
   * - 23
     - The crossings were not run.
     - ``make crossings`` runs the ac, unit and stability benches at seven crossings and judges them against the rows (design note "Crossings").
     - The crossings note, and the ``crossings`` row of ``signoff/pending`` for what misses.

Review of the changes of means
------------------------------

Three means that the plan did not hold (the bridge's temperature reference as a PTAT current into the servo input with a span set by a current sink, the fdbuf load split with a low-passed fixed share, and the trim table from the units at rest) were read by one reviewer who had no part in them, by arithmetic on the design notes, the tables and the schematics' device lists. No circuit was simulated for this review, and the findings below are open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 36 12 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix proposed, not yet made
   * - 24
     - The reference flattens the tuned conductance, not the filter's centre, and the step of the trim table is wider than the budget assumed.
     - At ss, code 27, 1.62 V the filter's centre moves +1.75% at -40 °C and -1.18% at 85 °C from 27 °C (design note "Tuning loop with the bootstrapped unit and the bridge reference"), against ±0.8% in the budget. The steps of the table are 2.32 to 2.49%, so a part whose reading sits at a step's edge lands 1.2% off at 27 °C, and +1.2 + 1.75 = +2.96% at -40 °C before mismatch (±0.6%). The locked corners pass because their readings fall inside a step.
     - high
     - Set the PTAT share to null the whole filter's drift rather than the conductance's; finer taps or less voltage across the replica; a trim run with the reading at a step's edge at ss and ff, cold and hot.
   * - 25
     - The span now falls about 2300 ppm/K, so the servo's offset no longer cancels in the trim.
     - σ(Vos) = 0.33 mV for 320 µm² a side, 3σ about 1 mV. Trimmed at code 16 and 27 °C (S = 0.308 mV/%), run at code 2 and -40 °C (S about 0.418 mV/%): 0.85% of error, beyond the plan's ±20% sensitivity rule.
     - medium
     - A larger input pair, or a temperature-flat span with the curvature from elsewhere; a mismatch run at ff_cold and code 2.
   * - 26
     - The top codes leave vtune less than 50 mV below VDD at 85 °C and 1.62 V.
     - Code 29 at tt and typical passives: 23 mV of headroom in the tuning drift testbench; at ff with low passives 0 mV. Those parts do not use code 29, so the case is narrow.
     - low
     - A wider FET or a coarse step switched by trim4.
   * - 27
     - The rest table is taken at tt, and the rest-against-replica gap moves with process.
     - At code 2 the gap is -1.9% at ff, -2.5% at tt and -2.9% at ss, about ±0.5% of step error (-0.80% trim_prediction at ff_cold).
     - medium
     - Count it in the trim budget, or shrink the gap in the bridge.
   * - 28
     - The fdbuf load split with the low-passed fixed share.
     - No fault shown: the low pass at 0.35 MHz puts the common-mode doublet's zero near 1.8 MHz with no slow tail, and the 455 kΩ feed's noise is common to both sides.
     - none
     - None.

Cases of the review of the model landing
----------------------------------------

The landed filter with its model and its drawn section was reviewed by rerunning its CI, by reading its netlists, benches, layout and extraction, and by a study of the noise with the project's synthesis model; the revised plan was then read by arithmetic. The cases below are numbered as in that review, each with what the design now does and the row, test or run that covers it. Figures name their run and whether lowpass_high_q was extracted; the other cells are from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 28 36 32

   * - #
     - Case
     - Fix and what was run
     - Covered by
   * - 23
     - The noise row was listed out of reach after three attempts of one kind (the high-Q section's impedance): 125 nV/√Hz at tt, 101 to 148 over the corners.
     - The synthesis places the sections with the noise at tt and at ff, 85 °C in its objective and holds each section's own buffer cell; the highpass runs fdbuf_double (input and output stage doubled, 0.88 mA); the unit's parasitics were studied and the cell kept (design notes "Input noise above the row", attempts 4 to 7, "Doubled highpass buffer", "Parasitic capacitance of the rtune unit"). The filter reads 71.9 nV/√Hz at tt and 83.9 at ff_hot with the section extracted (``signoff sim`` of the noise bench on commit dda7e50), and draws 1.96 mA at tt.
     - ``input_noise`` at every corner; the model bench's noise budget beside ``.noise`` at every corner (datasheet); ``supply_current``.
   * - 24
     - tuneservo used pfet_01v8_lvt (M12, M13), outside the specification's four devices.
     - The span reference drives a pfet_01v8 diode (M12, 20/2 µm) from a common-source nfet M11 (2/10 µm), with M13 (21.1/2 µm) and M19 as its copies; the least saturation margin at ss, -40 °C, 1.62 V is 0.111 V on M11 and 0.041 V on M15 at code 2, and the drift at code 16 is -0.18 to +0.07% over temperature and -0.04 to +0.06% over supply (design note "Tuning loop with the bootstrapped unit and the bridge reference", section "Reference without lvt devices").
     - ``tests/test_devices.py`` reads every netlist that the filter uses (schematic netlists, hand-written and generated SPICE, the drawn section's schematic netlist, which LVS compares with its extraction) and fails on any other device; two test netlists in ``tests/cases`` hold an lvt device and a netlist cut short. The tuning drift testbench (``benches/blocks/tuning_drift.py``) and the reference loop (``benches/blocks/reference_loop.py``).
   * - 25
     - Magic extracts every metal4 over metal3 overlap above a MIM as wiring capacitance, 4.2% over the device between its plates.
     - The filter is judged on the extraction as it is, and nothing is subtracted. A one-unit bench draws one C1 unit with the section's own procedures, extracts it and sets the capacitance between its plates beside the kit's model: 42.45 fF, +4.40% over the model's 965.4 fF (design note "Wiring capacitance over a MIM unit"). The datasheet and the layout note say which figures carry it: every figure of the filter's configuration, since lowpass_high_q runs extracted in every bench.
     - ``make mim-unit``, run by ``make check`` in CI; ``tests/test_mim_unit.py`` for the runner's reading.
   * - 26
     - The mismatch row could not fail: its 30 samples were trimmed and judged at 27 °C and 1.8 V, where the trim absorbs the mismatch.
     - The locked row judges every sample at every corner after its own trim at 27 °C and 1.8 V, and the ac bench reads each sample at code 16 with the same draw as the trimmed run. The first such run put 4 of 30 samples outside ±3% at ff_cold (to +4.58%) and 3 at ss_hot (to -3.48%) (CI of commit 173958c). With the low-offset servo, the steeper reference and the shared bias net every sample lies within ±3% at every corner: -0.98 to +1.06% at tt, -0.46 to +2.03% at ss_cold, -2.70 to -0.26% at ss_hot, -0.49 to +2.69% at ff_cold and -1.26 to +0.85% at ff_hot (CI of commit b9a97d6, section extracted). The project adds the same 30 samples at every corner to its common-mode rows, and the datasheet gives the statistics of the trimmed centre, the code, the bridge error and the common mode at each corner.
     - ``centre_frequency_mismatch``, ``output_common_mode_mismatch`` and ``common_mode_drift_mismatch`` at every corner.
   * - 27
     - The output common mode under mismatch was six times its budget: 30 samples at tt spread over -34.7 to +23.1 mV (σ 11.4 mV) against 5 mV at 3σ.
     - Open. The cause is the current ratio of the buffers' and the cmfb's bias chains, which the diode-loaded cmfb turns into an input offset (design note "Output common mode of the sections", section "Offset under mismatch"). Three attempts made the cmfb a high-gain amplifier with a mirror load: the first spread the samples over -7.4 to +1.2 mV at tt, the second, with the mirror's systematic offset removed, over -3.2 to +3.6 mV, and both locked into a rail-to-rail cycle after the supply ramp at ss_cold (channel gain -71.1 dB); the third capped the gain at cmc and removed the cycle but left the lowpass loops with their phase at -178 to -180° below crossover. The diode-loaded cmfb stays in use. A fourth attempt gave each section's buffer and cmfb one bias net, so that the reference diodes and the bias cell's stacks cancel in the balance: the 30 samples spread over -11.65 to +13.38 mV (σ 5.3 mV) at ff_cold and -12.96 to +12.77 mV (σ 5.7 mV) at ss_hot (``signoff sim`` of the ac bench, section extracted; section "Shared bias net" of the same note). The terms left (cmfb tail and pair, buffer tails, nfet load) are about 4.5 mV σ, and the mismatch rows stand in ``signoff/pending``.
     - ``output_common_mode_mismatch`` and ``common_mode_drift_mismatch`` at every corner; the function bench at every corner for start-up.
   * - 28
     - The codes in use sat at the range's ends (tt 18, ss 29, ff 6), and code 31 at ss, 85 °C and 1.62 V left 35 mV of vtune headroom with the bridge unbalanced.
     - Open. The string's code-zero tap moved, and the nominal corners trim to codes 4, 17 and 27 (``signoff sim`` of the ac bench, section extracted, with the reference of case 29). Code 31 at ss, 85 °C, 1.62 V keeps 32 mV of headroom with +0.6 mV of bridge error, because the part's conductance, not its code, sets vtune. A 4.6 µm rtune FET gives 0.066 V there with the steeper reference, and a 5 µm FET 0.120 V, but the 5 µm FET lowers the least rest overdrive at ff_cold to 0.148 V, where the unit reads -57.7 dBc against the -60 dBc row, so both were withdrawn (design notes "Tuning reference", section "Trim range", and "Tuning range, drift and start-up").
     - ``code`` of the ac bench at every corner; ``benches/blocks/tuning_overdrive.sp``; ``tuning_headroom`` and ``bridge_balance``.
   * - 29
     - One trim is thin at a step's edge: a reading just past an edge lands +1.0 to +1.2% at 27 °C, and the cold drift adds +1.2 to +1.45%.
     - Open. ``make sweep`` moves the passives continuously across two to seven steps at tt, ss and ff in the model, trims every point at 27 °C and 1.8 V and judges it at -40 and 85 °C, 1.62 and 1.98 V. On the circuit before the low-offset servo its worst points read +2.62% (tt), -2.75% (ss) and +2.84% (ff) in the model and +2.18%, -3.20% and +2.37% on transistors at the model's code, with the section extracted, and the drift after the trim (+1.38 to +1.60% cold, -1.55% hot) was twice its share (design note "Trim across a step"). The bridge reference is now 1.18 times steeper, the steepest whole count of its resistor that keeps the bridge row at ss_hot with the 4 µm FET, which moves the tuned conductance by about -0.45% at -40 °C and +0.5% at 85 °C and removes about a third of the drift (design note "Tuning range, drift and start-up", section "Reference slope"). Rerun on the circuit with the steeper reference, the low-offset servo and the shared bias net, the worst points read +2.37% (tt), -2.50% (ss) and +2.55% (ff) in the model and +1.72%, -2.86% and +1.75% on transistors, with drifts of +1.15, -1.21 and +1.00%; the plan's 2.15% before mismatch is still missed.
     - ``make sweep``, outside CI, with its result in ``doc/notes/step-sweep.txt``; ``tests/test_sweep.py`` for the interpolation, the step edges, the worst and the terms.
   * - 30
     - The noise target did not give the stated margin: 85 nV/√Hz at tt times 1.177 reaches 100 at ff_hot.
     - The synthesis aims at 76 nV/√Hz at tt and holds ff, 85 °C with the capacitors 11% low in its objective (68.6 and 79.9 in the model); the highpass is quieter too, with its buffer's 132 fF of input capacitance in the fit. The worst corner reads 83.9 nV/√Hz (ff_hot, section extracted, same run as case 23).
     - ``input_noise`` at every corner, the worst at most 95 by the figures in the README.
   * - 31
     - The trim budget counted the servo's offset as cancelled, though S moves with temperature and code.
     - The servo's pair is 10000 µm² a side, its mirror and output stage are stacked, and its Miller capacitor is 16 pF: 0.36 mV at 3σ against 1.90 mV, and the bridge error of the 30 samples at ff_cold spans -0.22 to +0.13 mV against -2.38 to +0.93 mV. The samples still spread over -1.34 to +4.45% at ff_cold, set by the sections' common-mode offsets (design notes "Tuning reference", section "Servo offset", and "Trim under mismatch at the fast cold corner"). With the shared bias net of case 27 the same 30 samples read -0.49 to +2.69% at ff_cold and -2.70 to -0.26% at ss_hot, none outside ±3% (``signoff sim`` of the ac bench, section extracted).
     - ``benches/blocks/servo_mismatch.py``; ``centre_frequency_mismatch`` at every corner.
   * - 32
     - References of tens of µm² could not reach the common-mode budget, and the 8 µm² cmfb pair alone took 6.3 mV at 3σ.
     - Open. References of 200 µm² were not built: a long reference does not mirror into the 0.35 µm tails that the input stack needs (a 20/10 µm diode sits at 1.43 V against 1.02 V for the 8/0.35 µm one), and the tails themselves would still leave about 4 mV. The 32 µm² pair with 338 fF of bypass was built only inside the mirror-loaded cmfb of case 27, where the lowpass_high_q common-mode loop read 50.2 to 52.5° at ff_cold extracted, and was withdrawn with it (same design note). Instead the buffer and the cmfb of each section share one bias net (case 27), which removes the diodes' and the bias stacks' share without a long reference; a 64/0.5 µm pair with its tail current doubled read σ 3.1 mV about +2.7 mV at ff_cold (20 of 90 section values outside ±5 mV, one ``signoff sim`` of the ac bench) and was not carried into the filter.
     - ``output_common_mode_mismatch``; ``phase_margin_lowpass_high_q_cm``.
   * - 33
     - The plan named a reference that the kit cannot hold without lvt devices; the follower cut off at ss, -40 °C, 1.62 V.
     - The reference is built as in case 24, with the common-source M11 into the pfet_01v8 mirror; the reference loop reads 65.0 to 77.4° over the five corners, and start-up settles within 28 µs at ss_hot (same design note).
     - The tuning drift testbench at ss, -40 °C, 1.62 and 1.98 V; ``centre_frequency`` at ss_cold.
   * - 34
     - Range and prediction pull the FET width apart.
     - Open. The FET stays at 4 µm, where the least rest overdrive at the lowest code in use (ff_cold, code 4) is 0.182 V and the unit reads -67 dBc there. A 5 µm FET would give code 31 at ss_hot its 0.1 V but lowers that overdrive to 0.148 V and the unit to -57.7 dBc at code 3, below the -60 dBc row (design note "Tuning range, drift and start-up"). The coarse static step and a smaller res_high_po share in the unit were not tried.
     - ``benches/blocks/tuning_overdrive.sp``; ``trim_prediction`` and ``tuning_unit_hd3``.

Review of the shared bias net
-----------------------------

Joining each section's buffer and cmfb bias nets (design note "Output common mode of the sections", section "Shared bias net") is a change of means in the bias distribution. It was read by one reviewer who had no part in it, from the change, the four leaf schematics, the section netlists, the section's layout script, the common-mode note and the plan. Nothing was simulated for the review. Its verdict was to accept with changes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - What was done
     - Covered by
   * - 35
     - The two reference diodes are equal (pfet 8/0.35 µm, two fingers) in fdbuf, fdbuf_double and cmfb, and every bias output is the same stack, so the operating point is unchanged and the diodes' and bias stacks' errors cancel in the balance. The cmfb tail, the cmfb pair, the buffer tails and the nfet load against the cmfb diode are left, about 4.5 mV σ.
     - Nothing to change. The ac bench with 30 samples reads σ 5.3 mV at ff_cold and 5.7 mV at ss_hot, so the mismatch rows stay open.
     - ``output_common_mode_mismatch`` at every corner.
   * - 36
     - The buffer's tails and the cmfb tail now mirror one gate across two cells, so a vdd difference between the cells is a tail-ratio error of about 2 mV of output common mode per mV, which a capacitance-only extraction cannot show.
     - Open. Both cells take vdd from one rail in the drawn section, and the drop was not computed.
     - Not covered by a run.
   * - 37
     - The open-loop block decks still gave the buffer and the cmfb separate bias nets.
     - They now share one net as in the filter, and ``make netlists`` reproduces every generated file with them.
     - ``make netlists``.
   * - 38
     - The change needed its own stability and start-up runs.
     - The stability bench at ff_cold reads 61.7° in the weakest common-mode loop and the function bench at ss_cold +0.78 dB and 15.7 dB (``signoff sim``, section extracted). The change's first commit message says that the mismatch "no longer reaches" the common mode, which holds for the diodes and the bias stacks only.
     - ``phase_margin_*_cm`` and the function rows at every corner in CI.
