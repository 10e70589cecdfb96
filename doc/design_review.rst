================================
kotori-cells design review table
================================

1. Findings
===========

The design review of the first release plan holds fifty-two findings: ordinary operation (O), limits, errors and mode changes (L) and budgets (B) in its section 2, two cases of a second reading (S) in its section 4, a review of the plan's second revision (T) in its section 5, feasibility sketches of stage 2 and the offset loop (U) and of stage 1 (V) in its sections 6 and 7, a review of the stage-2 revision (W) in its section 8, feasibility sketches of the offset loop (X), of stage 2 behind the real stage 1 (Y) and of the linear load (Z) in its sections 9, 10 and 11, and the operating point of the whole path (P) in its sections 12 and 13. The table below gives one row for each finding, with the failing case, its severity, the fix or the reason for none, and the test or run that shows the fix.

Severity is high where the fault would let a wrong chip pass sign-off, medium where it would cost a row or a release, and low otherwise.

A finding is marked shown only where the named test or run is part of ``make test``. A status that begins with a part shown, such as "stage 1 shown", means that this part is shown by a test or run of ``make test``, and the status names the step that will show the rest. The one exception is "stage 1 shown in the study" (B3), whose stage-1 headroom is taken by ``scripts/study_stage1.py --parts extracted`` on the extracted layout, which CI does not make. A finding marked shown in schematic is shown by the named run of ``scripts/study_stage1.py`` or ``scripts/study_stage2.py`` on the schematic, which CI does not make in full, and names the step that will show it on the extracted layout. Any other status names the step of the release plan (kotori-cells architecture, section 11) that will show it. Step 3a is the sensing-node bias of stage 1, step 3b the matched-device primitives, step 3c stage 1 laid out inside ``capsense_amp``, steps 4a and 4c stage 2 in schematic and laid out, and step 5a the offset loop in schematic.

The main sign-off run judges the extracted layout of ``capsense_amp`` at all seven corners. Where the review asks for a ``[[goal]]`` bound on a bench figure, the project's configuration writes a row of its own (for example ``sense_drop``), because sign-off's goals see only the figures of rows.

.. list-table:: Findings of the design review and the tests that show their fixes
   :header-rows: 1
   :widths: 6 28 7 28 23 8

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - O1
     - The build wrote the symbol, LEF and Verilog-A model over the committed ones before sign-off, so the rebuilt check compared each view with itself and a stale view could not be caught. A fresh clone could not build the Verilog-A model, which needed sign-off results.
     - high
     - The build writes into ``build/views/``, ``make update-views`` copies into ``views/``, ``[[rebuilt]]`` compares the two, and the Verilog-A parameters come from a committed table filled from a ``report.json``.
     - ``[[rebuilt]]`` on ``views/`` against ``build/views/``, and a fresh-clone build of the Verilog-A model.
     - step 9
   * - O2
     - The stage-1 gain was referred to the bridge voltage. The input attenuation then moved a stage of 20 dB to 14 to 17.6 dB, below the 16 dB of the ``stage1_gain`` row and away from its estimate.
     - medium
     - ``stage1_gain_db`` is v(S1P, S1N) over v(INP, INN) at 1 MHz, the bridge convention applies to whole-amplifier figures only, and the estimator predicts the quantity it is compared with.
     - ``tests/test_stage1.py::test_gain_agrees_with_estimate``, the estimate against the stage-1 design bench at tt within 2 dB (21.58 dB estimated, 20.64 dB simulated, design notes section 5.3).
     - shown
   * - O3
     - A square-wave demodulator returns a weighted sum of the gain at the odd harmonics, not the .ac gain. A single pole at 3 MHz passes ``flat_2m`` but misses a 1 dB gap, and meeting the gap that way needs stage poles that the current budget cannot pay for.
     - medium
     - ``gap_db`` is taken by in-phase and quadrature demodulation at the chopping frequency, and the square-wave gain is printed as ``square_gap_db`` under the stretch row ``square_vs_ac``.
     - Demodulator tests against a hand calculation of an ideal one-pole amplifier, and the ``gap_db`` and ``square_gap_db`` rows of the transient bench.
     - step 7
   * - O4
     - The kit's ``.spiceinit`` builds its OSDI and model paths from ``$PDK``, which names another kit on this machine, so ngspice could not load the models.
     - medium
     - ``kotori_cells/pdk.py`` writes a run-time ``.spiceinit`` with paths expanded from ``$PDK_ROOT/ihp-sg13g2`` and never reads ``$PDK``.
     - ``tests/test_pdk.py::test_nmos_operating_point``, an sg13_lv_nmos operating point with ``PDK=nokit`` and an empty HOME that must give a drain current.
     - shown
   * - O5
     - In the kit's MOS models ``w`` is the total width that ``ng`` divides into fingers, and only ``m`` multiplies. A 1:4 mirror written with ``ng = 4`` is netlisted 1:1 while four units are drawn.
     - medium
     - Every branch is the unit device with ``m`` equal to its unit count.
     - The netlist side by ``tests/test_stage1.py::test_branch_is_unit_device_times_count`` and ``::test_mirror_ratio_is_a_unit_count``. The drawn side by ``tests/test_arrays.py::test_branch_width_matches_netlist``, which extracts drawn ``Mirror`` cells of ratio 1, ratio 4 and both, NMOS and PMOS, with the ``DiffPair`` and ``CascodeStack`` cells, by KLayout and holds each branch's drawn width to w times m of its netlisted device, and by the lvs check of ``input_pair``, ``load_diodes``, ``tail_mirror`` and ``bias_sinks`` in the main sign-off run.
     - shown
   * - L1
     - A blanket ``capsense_amp:*`` pending row covers every check of every cell, so a landing that breaks a met LVS still ends SIGNOFF OPEN and passes CI.
     - high
     - ``signoff/pending`` holds one row for each open item, a row leaves as soon as its item is met, and the locked list is narrowed at each review.
     - The main sign-off run of ``make test``, which refuses a pending row under which nothing fails, and ``signoff lock`` against the narrowed list.
     - shown
   * - L2
     - A fault that the generator refuses leaves the clean build in the copy, so the fault is judged on clean views and reported as not caught. Bypassing the parameter check draws a finger without contacts, which fails for the wrong reason.
     - medium
     - Every ``[[fault]]`` has a ``build`` that deletes and remakes what its patch touches and stops at the first error. Input-pair fingers are at least 0.6 um and a multiple of 20 nm. The ring_spacing patch edits the drawing after the parameter check.
     - The finger rule in the sizing by ``tests/test_gmid.py::test_input_finger_limit``, and in the ``DiffPair`` primitive, which refuses an input-pair finger under 0.6 um or off the 20 nm grid, by ``tests/test_array_parameters.py::test_pair_refuses_past_limit`` and ``::test_pair_input_rule_follows_flag``. The fault ``input_w_halved`` of the main sign-off run, whose ``build`` deletes and remakes every netlist and GDS before the faulted copy is judged, and which ``spec:stage1_offset`` catches. The ring_spacing fault follows in step 6.
     - input_w_halved shown, ring_spacing step 6
   * - L3
     - An opened offset loop leaves the filter nodes at a level set by gate leakage. The faulted copy can then drive both outputs to one rail, where OUTP less OUTN stays small and the fault escapes.
     - medium
     - The offset_loop_open patch disconnects the OTA outputs and ties FBP and FBN to the loop's common-mode level in both views.
     - The faulted schematic run once at tt with both outputs inside their swing, and its open-loop 3-sigma offset recorded against the 25 mV limit.
     - step 5
   * - L4
     - No figure was measured with the tuning pair on. At the largest trim its tail current halves the load resistance, costs 3 to 6 dB of stage-1 gain and adds to the supply current, while every row is judged untrimmed.
     - high
     - The ac and noise benches and the op bench's ``idd_ua`` also run at the largest trim setting and print the same figure names, so sign-off judges both.
     - The ac, noise and op benches at the largest trim setting.
     - step 6
   * - L5
     - The pseudo-resistor collapses at ff_hot (26 MOhm for 1 um by 0.5 um), where its noise is about half the noise budget, and at 0.2 V its resistance differs by two decades between polarities.
     - medium
     - The sensing-node cell is sized from ``.noise`` at ff_hot (design notes section 2), the estimator adds its noise at tt and at ff_hot, and the bench prints ``r_gohm`` for both polarities with the lower deciding.
     - The ``pseudo_resistor`` bench of the main sign-off run on the extracted ``pseudo_res`` at all seven corners (design notes section 2.8), and the cells' noise at tt and at ff_hot in the estimate by ``tests/test_gmid.py::test_noise_sum_of_two_sources``.
     - shown
   * - B1
     - Holding the transient gap with a square-wave demodulator needs stage poles near 12 and 40 MHz, more bandwidth than the flatness rows.
     - medium
     - As for O3. The lcapy model reports both stage poles, and stage 2 is sized from the flatness and transient rows together.
     - The lcapy model's stage poles and the transient bench's rows.
     - steps 7 and 10
   * - B2
     - Eight 1:1 bias branches drew 80 uA beside the 10 uA reference, bringing the supply current to 245 to 265 uA at tt, and a reference fed from VDD would count its current twice.
     - medium
     - A current table by stage (30, 60, 100 and 20 uA, with 40 uA held back), 2 uA bias branches through 1:5 mirrors, one cascode bias for both stages, the reference fed from its own supply, and each stage's current bounded by a ``[[goal]]``.
     - The rows ``stage1_current`` (60 uA) and ``bias_current`` (30 uA) of the main sign-off run, which bound the op bench's stage-1 and bias currents at all seven corners on the extracted layout. The stage-2 current and its bound follow in step 4c.
     - stage 1 shown, stage 2 step 4c
   * - B3
     - A PMOS offset-OTA pair kept its tail current only up to an input common mode of 0.44 V at ss_cold, and source degeneration in each leg costs another 0.33 V.
     - medium
     - Degeneration between two separately fed sources, the output common-mode level and the OTA input stage chosen together, and a headroom table at the extreme corners.
     - Headroom tables of VDS less VDSAT, 50 mV or more on every stacked device, at ss_cold, ss_hot and ff_hot in the design notes. The stage-1 table is taken on the extracted netlist of ``capsense_amp`` by ``scripts/study_stage1.py --parts extracted``, outside CI, and its matching of extracted fingers to devices is tested in ``tests/test_headroom.py``. The offset OTA's table follows in step 5a.
     - stage 1 shown in the study, offset loop step 5a
   * - B4
     - A thermal-only gm/ID noise estimate cannot meet its 25 percent window, because flicker noise is still a large part of the drain noise at 1 MHz.
     - medium
     - The characterisation sweeps ``.noise``, and the estimator sums the pair, load, cascodes and pseudo-resistors, applies the input attenuation and refers the sum to the bridge voltage.
     - ``scripts/characterise_gmid.py``, which holds each ``.noise`` point within 10 percent of the model's thermal plus flicker density, and ``tests/test_stage1.py::test_noise_agrees_with_estimate`` within 25 percent (13.15 against 13.90 nV/rtHz at tt, design notes section 5.3).
     - shown
   * - B5
     - The release steps were several times the three-hour issue size, while one whole sign-off run may take up to 40 minutes.
     - low
     - Eleven steps of about three hours, ``signoff sim`` and ``signoff run --only`` inside a step, a transient of whole cycles with a fixed maximum step, and large cap_cmim units in the filter.
     - The per-check time of one whole sign-off run, recorded in the design notes.
     - step 7
   * - S1
     - No port, bench or model defines the sense of the gain. A chain whose stage-2 inputs are joined P to P across an inverting stage passes every row, because the rows are magnitudes in dB and LVS compares the layout with the same schematic.
     - high
     - Raising INP over INN, or CALP over CALN, raises OUTP over OUTN (kotori-cells architecture, section 5.2). S1P is the stage-1 output that rises with INP. The ac bench fails on a negative real part of either gain at 1 MHz, and the Verilog-A model keeps the sign.
     - The row ``sense_stage1`` of the main sign-off run, which holds the real part of v(S1P, S1N) over v(INP, INN) at 1 MHz at 0 or above at all seven corners on the extracted layout. The stage-1 schematic by ``tests/test_stage1.py::test_inp_pulls_s1n_so_s1p_rises_with_inp`` and ``::test_s1p_rises_with_inp`` at tt. The sense at the output (``sense_out``) follows with stage 2 from step 4a (open row ``kotori:bench:ac``).
     - stage 1 shown, whole chain step 4a
   * - S2
     - The ring check takes a label as proof of connection. A closed ring with a VSS label and no strap is clean in DRC, matches in LVS and is invisible to extraction.
     - high
     - The ring check traces Metal1, vias and upper metals from each ring to the top cell's VSS or VDD port and ignores labels on the ring.
     - Ring check tests, one of them a labelled but unwired ring that must fail, open row ``kotori:check:rings``.
     - step 8
   * - T1
     - The input device's gate current flows only through the sensing-node pseudo-resistor. One 0.15 um by 10 um cell let the sensing node sit 0.13 V below the bias side at tt and 0.23 to 0.34 V below at ss_cold, which cut the input device to a fifth of its current. A stack of 12 dropped 0.32 V at tt.
     - medium
     - The stack is recorded as the fourth attempt of the stretch row ``pseudo_resistance``. The bias side is driven so that the sensing nodes sit at their target at every corner, and the op bench prints the sensing-node common mode and the drop, each bounded by a row of the project's configuration.
     - The rows ``sense_cm_error`` (sensing-node common mode within 30 mV of VTGT) and ``sense_drop`` (bias side A less that common mode, 5 to 330 mV) of the main sign-off run, at all seven corners on the extracted layout. On the schematic, ``scripts/study_stage1.py --parts stage`` puts the sensing nodes within 22 mV of VTGT and inside the window where the tail and the input devices keep 50 mV of headroom, 0.013 to 0.263 V below A, at the seven corners and the six crossings with 1.41 to 9.13 pA of gate current (design notes section 6.2). ``tests/test_stage1.py::test_gate_current_op_against_transient`` holds the gate current of the op to a transient within 10 percent. The stack of the fourth attempt is in design notes section 2.6.
     - shown
   * - T2
     - A shield ring on TopMetal1 or a Metal3 plate has no diffusion, so a check that traces from diffusion passes a shield drawn without its via stack or with only a label, and extraction leaves the plate held only by capacitance.
     - high
     - Every piece of each shield ring and plate is traced through its vias to the VSS port, ignoring labels.
     - Ring check tests that must fail for a shield and a plate unwired, only labelled, and a plate in two pieces with one unwired.
     - step 8
   * - T3
     - With the tuning pair off, the CAL path carries only gate-drain feedthrough of the opposite sign, so the real part of the CAL gain turns negative at ss_cold and the sign check fails a correctly wired amplifier.
     - medium
     - The CAL sign is checked only at the largest trim setting, and with the tuning pair off the CAL gain is bounded at least 40 dB below the INP gain.
     - The ac bench at the largest trim setting for the CAL sign, and the CAL gain bound with the tuning pair off.
     - step 6
   * - T4
     - The kit draws mismatch in netlist order, so with the same seeds a 40-sample stage-1 figure ranged from 21.9 to 29.9 mV as unrelated devices were placed ahead of it.
     - medium
     - The first stage and the offset loop are sized to about 70 percent of their limits and confirmed with 300 samples.
     - For stage 1, the row ``stage1_offset`` of the main sign-off run (100 mV at 3 sigma over 40 fixed-seed samples at tt) on the extracted layout, with the 300-sample figure of ``signoff sim`` with ``--samples 300``, outside CI, recorded beside it in design notes section 13.5. The offset loop's 40 and 300 samples follow in step 5a.
     - stage 1 shown, offset loop step 5a
   * - T5
     - With OUTP and OUTN undriven, a sign check at the output passes with nothing to check, and ``db()`` of a zero gain voids the ac run with its stage-1 figure.
     - medium
     - The ac bench prints the real part of v(S1P, S1N) over v(INP, INN) at 1 MHz as a bounded figure, and every whole-amplifier figure is taken with ``meas``.
     - The row ``sense_stage1`` of the main sign-off run at all seven corners on the extracted layout. The ac bench's whole-amplifier figures (``gain_1m_db``, ``flat_100k_db``, ``flat_2m_db`` and ``sense_out``) are taken with ``meas`` and fail while stage 2 is missing, and ``tests/test_bench_capsense.py::test_whole_amplifier_measures_may_fail`` checks that such a failure leaves ``sense_stage1`` standing.
     - shown
   * - U1
     - The gain budget left out the bridge's attenuation by the input capacitance (3.5 to 4.3 dB) and the coupling loss (2.3 to 2.7 dB). A folded cascode with diode loads gave a total of 33 to 34 dB against the 37 dB floor.
     - medium
     - A gain budget along the whole path, stage 2 at 25 to 28 dB from its own input, and a load whose gain-setting conductance is separate from its branch current, with the output level held by its own loop.
     - ``scripts/study_stage2.py`` gives the gain budget by part (bridge, stage 1, coupling, stage 2) at every corner and crossing: 40.73 to 42.53 dB for the whole path, with stage 2 at 25.67 to 26.04 dB from its own input (design notes section 14.4).
     - shown in schematic, step 4c for the extracted layout
   * - U2
     - A PMOS stage-2 input pushes its gate current out of the node. With the cell's source at the bias side the node rose by 0.33 to 0.39 V and starved the pair at ss_cold.
     - medium
     - The cell's orientation follows the current's direction, and the bias side is driven by a replica servo at every biased input.
     - At stage 1 the rows ``sense_cm_error`` and ``sense_drop`` of the main sign-off run hold the sensing nodes with the input gate current flowing. At stage 2 the finding no longer applies, because finding P1 replaced the input cells and their servo with current-biased NMOS resistors, as ``tests/test_stage2.py::test_no_pseudo_resistor_or_servo_in_stage2`` checks.
     - shown
   * - U3
     - The outputs sat at 0.65 to 1.11 V and the filter nodes near 0.5 V, so the offset OTA's input devices were in triode at tt (-124 mV) and ff_hot (-389 mV) and the loop was open there.
     - medium
     - A level shift between the filter nodes and the feedback gates, or a folded OTA output, with the output level held in a narrow range.
     - The offset OTA's headroom table at ss_cold, ss_hot and ff_hot.
     - step 5
   * - U4
     - Where the offset loop closed, its gain at DC was 7.5 dB, dividing the stage-2 offset by about 2.4, and the OTA's own offset reached the output undivided.
     - medium
     - 40 dB or more of OTA gain at the same gm, and OTA input devices sized so that its own offset stays under 5.7 mV at 1 sigma.
     - The loop gain at DC and the OTA's own 300-sample offset in the design notes.
     - step 5
   * - V1
     - With mirrored load sources the load diode's current is a difference of two mirrored currents. It ran from 0 to 5.5 uA over the corners, and the stage-1 gain from 15.5 to 40 dB.
     - medium
     - A common-mode loop on the load sources' gates holds the outputs at the level of a replica diode at its design current.
     - The row ``stage1_gain`` (16 to 24 dB) of the main sign-off run at all seven corners on the extracted layout. On the schematic, ``scripts/study_stage1.py --parts stage,loops`` gives 19.8 to 20.9 dB at every corner and crossing with the tuning pair off and on, with 2.12 to 2.15 uA in the load diode, and the load loop keeps 73.8 degrees or more of phase margin and settles from power-up (design notes sections 6.4, 6.6 and 6.7).
     - shown
   * - V2
     - The tail's replica sat at another drain voltage, so the tail rose at ff_hot and, with the tuning pair on, the stage passed its 60 uA budget.
     - low
     - The tail is biased from a replica held at the tail's own drain voltage, or cascoded.
     - ``scripts/study_stage1.py --parts stage,loops``: the tail carries 49.6 to 50.1 uA at every corner and crossing, and the stage with the tuning pair at its largest trim draws at most 53.9 uA (ff_hot), within 60 uA. The reference loop keeps 71.8 degrees or more of phase margin (design notes sections 6.4 and 6.6). The extracted stage with the tuning pair off draws at most 53.8 uA in the row ``stage1_current`` of the main sign-off run. The extracted stage at the largest trim follows with the benches of step 6.
     - shown in schematic, step 6 for the extracted stage with the tuning pair on
   * - V3
     - The calibration drive's amplitude was not defined, and the largest trim setting depends on it. At 10 mV the tuning tail needs about 17 uA, which the stage budget cannot carry.
     - medium
     - The drive is a copy of the modulation of 50 mV amplitude (kotori-cells architecture, section 5.3).
     - The tuning bench at the defined drive.
     - step 6
   * - V4
     - A forward-conducting pseudo-resistor passes its threshold mismatch to the input gate, and the 40-sample stage-1 offset was 78 mV at 3 sigma against a 70 mV design target.
     - medium
     - A cell of the same W/L and a larger area (0.3 um by 20 um gave 45 mV), with its bench rerun.
     - The row ``stage1_offset`` of the main sign-off run over 40 fixed-seed samples at tt on the extracted layout, with the 300-sample figure in design notes section 13.5. On the schematic, ``scripts/study_stage1.py --parts offset`` with the 0.3 um by 20 um cell gives 29.8 mV at 3 sigma over 40 samples and 35.8 mV over 300, beside 38.8 mV by hand (design notes section 6.8). The extracted layout gives -37.6 to 40.3 mV over 40 samples in the main run. The ``pseudo_resistor`` bench was rerun for the cell (design notes section 2.8).
     - shown
   * - V5
     - The same ``set rndseed`` value gave 13.3 mV and -28.5 mV on two runs, so the project's own mismatch runs would not repeat.
     - medium
     - The project's own mismatch decks set ``.options seed=N``, which repeats exactly.
     - ``tests/test_mismatch.py::test_same_seed_repeats_exactly`` runs one sample twice with ``.options seed=7`` and expects the same figure, and ``tests/test_mismatch.py::test_other_seed_draws_again`` expects another seed to differ.
     - shown
   * - W1
     - At 37 to 46 dB the 1 mV bridge signal swings each output by 35 to 100 mV. For a diode load the signal current over the bias current is that swing times its gm/ID, whatever its size, so a weak-inversion diode (20 to 34 /V) is driven at 1 to 3.4 times its bias. Two 40/0.5 um sg13_lv_pmos diodes at 2 uA beside 8 uA sources lost 1.5, 2.0 and 1.1 dB of large-signal gain at tt, ss_cold and ff_hot at a total of 41.5 dB, which fails ``tran_vs_ac`` (1 dB).
     - high
     - The stage-2 load is linear over the whole output swing. It is built of ``Resistor`` segments, as the linearised transimpedance load of Fang and Xie (section 3), with a common-mode loop of its own.
     - ``scripts/study_stage2.py --parts tran`` runs the chopped transient of the whole path on the schematic at every corner and crossing with the tuning pair off, and its in-phase and quadrature demodulated gain lies within 0.193 dB of the .ac gain (design notes section 14.10). ``tests/test_chopped.py`` holds both demodulators to a hand calculation of an ideal one-pole amplifier. The row ``tran_vs_ac`` follows with the transient bench of step 7.
     - shown in schematic, step 7 for the row tran_vs_ac
   * - W2
     - With INP at VSS (the pseudo_res_short fault) the INN half acts as a follower into the tail, and the real part of the stage-1 gain turns negative. An ac bench that stops on a wrong sense leaves every row it feeds in error rather than failed, and sign-off reports the fault as not caught.
     - high
     - The ac bench prints each sense (the real part at 1 MHz) and the ratio of the CAL gain with the tuning pair off as figures with bounds, and never stops on them, so ``gain_1m`` is still judged under the fault.
     - The pseudo_res_short fault of the main sign-off run, caught by ``spec:gain_1m`` with the sense figures in place.
     - step 6
   * - W3
     - The tuning-on runs of the ac, noise and op benches use the largest trim setting, which only the tuning bench of step 11 defined. The CAL pair sees 100 mV differential, where a weak-inversion pair delivers 0.90 of its tail against 1.47 in the linear estimate, so a VTUNE found from .ac is off by a factor of about 1.6.
     - medium
     - A large-signal VTUNE search at each corner, by transient on the CAL and bridge drives, comes in step 6 ahead of the benches that use it.
     - The large-signal VTUNE at each corner in the design notes, beside the .ac estimate.
     - step 6
   * - W4
     - The stage-2 and bias lines of the current budget did not close. A diode-load stage 2 at the gain aim needed about 108 uA, and the bias network, already at 23.0 of its 30 uA for stage 1, needs at least four more 2 uA branches for stage 2.
     - medium
     - The budget is set from the parts of each stage (bias 35 uA, stage 1 60 uA, stage 2 110 uA, offset OTA 20 uA, 25 uA held back), and the bounds of the stage currents follow that table.
     - ``scripts/study_stage2.py`` prints the stage-1, stage-2 and bias currents against 60, 110 and 35 uA and the total against 250 uA at every corner and crossing (design notes section 14.4), and ``tests/test_path_op.py::test_settled_path_meets_its_bounds`` holds them at tt and ss_cold. The op bench of the extracted path follows in step 4c.
     - shown in schematic, step 4c for the op bench
   * - W5
     - A 5 mV bridge offset at 37 to 46 dB would swing each output by 177 to 500 mV, more than the cascodes leave at ss_cold. The untrimmed reading at the output then clips and understates the attenuation.
     - low
     - The tuning bench reads the untrimmed and the trimmed offset at S1P less S1N, where the tuning pair acts and the offset gives about 20 mV a side.
     - The tuning bench's reading at S1P less S1N.
     - step 11
   * - X1
     - With 1.3 uA in each feedback device the loop had 43 dB of gain at tt, yet the residual offset reached 26 mV at 3 sigma, because in the worst samples one feedback device was cut off and the OTA output sat at its rail. The raw stage-2 offset (43 mV sigma, 30 mV of it from the stage-2 input pseudo-resistors) needs about 1.9 uA sigma of correction at the folding nodes.
     - medium
     - About 3 uA in each feedback device, and larger stage-2 input pseudo-resistor cells to shrink the raw offset at its source.
     - The least feedback-device current over the 40 and 300 samples.
     - step 5a
   * - X2
     - With only the floating capacitor between FBP and FBN, the OTA's common-mode loop crossed unity at 6.8 MHz with -32 degrees of phase margin.
     - medium
     - About 2 pF from each filter node to VSS, which gave 62 to 64 degrees, or a common-mode loop with a dominant pole of its own.
     - The phase margin of the OTA's common-mode loop at every corner.
     - step 5a
   * - X3
     - An sg13_lv_nmos of 2 um by 20 um at 0.16 uA showed an Early voltage of about 4 V, and an OTA with a long single sink reached only 38 dB.
     - low
     - The OTA's output devices are cascoded.
     - The OTA's DC gain at every corner.
     - step 5a
   * - X4
     - The bottom sinks and top sources of the OTA kept 63 and 66 mV at ff_hot only because ideal offsets set their VDS, and the input pair keeps 64 mV at the low-voltage hot crossing from the other side.
     - medium
     - Every bias level that sets a margin of 70 mV or less comes from a replica that tracks its devices, and the headroom is taken with the real bias.
     - The OTA's headroom table with its real bias at every corner and crossing.
     - step 5a
   * - Y1
     - The PMOS stage-2 input's gate current flows out through the flipped cell, which drops 43 mV at ff_hot and 274 mV at ss_cold. With the inputs at 0.35 V the bias side A2 must then run from 0.306 V down to 0.076 V. Inputs at 0.30 V needed A2 below ground at ss_cold, and inputs at 0.40 V left the tail 40 mV.
     - medium
     - The inputs sit near 0.35 V and the servo's output reaches 50 mV at ss_cold, or a cell that drops less at the cold corners is used with its high-pass corner checked.
     - At stage 2 the bias side A2 and its servo no longer exist (finding P1). ``scripts/study_stage2.py`` gives S2P and S2N within 0.94 mV of VT2 and the tail at 68 mV or more of headroom at every corner and crossing (design notes sections 14.5 and 14.6).
     - shown in schematic, step 4c for the extracted layout
   * - Y2
     - At ss_cold a plain op of stage 1, alone or with stage 2, ended with v(inp) at 0.563 to 0.565 V and A at 1.000 V, while a transient from there settles to 0.646 V (0.738 V at 1.32 V), the point that the project's settling method finds. Stage 2 then did not converge at the 1.32 V crossing, and an infinite-gain behavioural servo at A2 stopped the op at ss_cold. Under mismatch at tt a plain op missed the settled point in 10 of the 40 samples by up to 20 mV and gave -40.8 mV at 3 sigma against the settled -34.2 mV.
     - medium
     - Every bench of the stage and of the whole path, the sign-off benches included, starts from a settled point (the temperature sweep of step 3a or a transient) and checks it, and no servo in an op has unbounded gain.
     - The op and ac benches of the main sign-off run, through ``scripts/bench_capsense.py``, start every run from a temperature sweep and refuse an op that misses the swept levels by more than 1 mV, as ``tests/test_bench_capsense.py::test_level_just_past_fails`` and ``::test_run_with_a_missed_level_fails`` check. The whole path's design bench does the same at every corner and crossing, and ``tests/test_path_op.py::test_settled_op_converges_by_newton`` holds it at tt and ss_cold. The sign-off benches of the extracted path follow in step 4c.
     - stage 1 shown, stage 2 shown in schematic, step 4c for the extracted path
   * - Y3
     - The stage-2 gain was 1.7 to 2.2 dB under the ratio of the input gm to the load gm at every corner, because the cascodes and sinks load the folding node.
     - low
     - The second check of the gain uses the small-signal model of the folding node rather than the bare ratio, or the stage is sized by simulation.
     - ``tests/test_path_op.py::test_second_checks_at_tt`` holds the stage-2 gain at 100 kHz within 1 dB of the folding-node model from the op at tt (26.07 dB against 25.46 dB, design notes section 14.7), and ``tests/test_study_stage2.py::test_stage2_model_by_hand`` holds the model to a hand calculation.
     - shown
   * - Z1
     - With the tail at a fixed 40 uA the stage-2 gain ran from 23.63 dB (ff_hot) to 27.96 dB (ss_cold), and fell to 23.31 dB at the fast, hot, 1.08 V crossing, under the 23.5 dB that the gain budget leaves.
     - medium
     - The input pair's tail comes from a constant-gm reference on the same resistor type as the load, with a real start-up circuit. With it the sketch spread 2.3 dB.
     - ``scripts/study_stage2.py`` gives the stage-2 gain with the reference at 25.67 to 26.04 dB at every corner and crossing (design notes section 14.4), and ``--parts loops`` the reference's start-up from a VDD ramp at each of them (section 14.8).
     - shown in schematic, step 4c for the extracted layout
   * - Z2
     - The two 0.5 um branches of the beta multiplier carried 2.7 and 2.1 uA at tt, so its gm does not follow 1/R exactly and the gain is not a pure ratio of resistors.
     - low
     - A longer-channel or cascoded reference whose branches match, with the branch currents reported at every corner.
     - ``scripts/study_stage2.py`` prints the current of both branches of the reference at every corner and crossing, K side over unit side 0.973 to 0.998 (design notes section 14.5).
     - shown in schematic, step 4c for the extracted layout
   * - P1
     - With S2P and S2N held only by pseudo-resistors that carry pA of gate current, Newton, gmin stepping and source stepping all failed even at 125 C. The temperature sweep landed on false points (INP 0.489 V at tt against 0.609 V for stage 1 alone), the op missed the sweep by up to 147 mV at S2P, and the replica servo missed the input level by 83 mV at tt.
     - high
     - The stage-2 inputs are held at VT2 by current-biased NMOS resistors of 10 to 50 MOhm, and the servo, the replica input devices and the replica cell are removed (kotori-cells architecture, section 5.1).
     - ``scripts/study_stage2.py`` converges by Newton from the sweep at every corner and crossing, within 0.007 mV of it, with the input resistors at 17.1 to 41.7 MOhm and the high-pass corner at 4.5 to 12.4 kHz (design notes sections 14.3 to 14.5). ``tests/test_path_op.py::test_settled_op_converges_by_newton`` holds the settled op at tt and ss_cold in CI. A plain op from nothing still needs dynamic gmin stepping at tt and stays a listed miss.
     - shown in schematic, step 4c for the extracted layout
   * - P2
     - With the well-conditioned bias the op at ff_hot converged by Newton under ``gmin=1e-15 reltol=1e-5`` and fell back to a transient op once ``abstol=1e-15`` was added. With the sketch's bias that option made 9 of 10 corners fall back.
     - medium
     - The benches and the sweep keep abstol at its default and add ``itl1=1000``. An op that ends in a transient op is a failed run.
     - ``tests/test_study_stage2.py::test_bench_options_leave_abstol_at_its_default``, ``::test_sweep_uses_the_path_options`` and ``::test_parse_bench_refuses_an_op_that_fell_back``, and the settled op of ``tests/test_path_op.py::test_settled_op_converges_by_newton``. The stage-1 sign-off benches use the same options, and the main sign-off run gives the stage-1 rows and the ``input_w_halved`` catch as before (design notes section 14.3).
     - shown
   * - P3
     - In the first stage-2 servo at 125 C the NMOS mirror ran at 0.16 V of VGS with 0.16 V and 0.55 V on its drains and left the servo's input 19 mV off its target. Stage 1's servo has the same form and sits up to 21.7 mV from its target at ff_hot.
     - low
     - A servo whose error sets a margin gets equal drain voltages on its mirror, and the residual is reported beside its bound. Stage 2 no longer has a servo (finding P1).
     - The row ``sense_cm_error`` (30 mV) of the main sign-off run for stage 1, and ``tests/test_stage2.py::test_no_pseudo_resistor_or_servo_in_stage2`` for stage 2.
     - shown
   * - P4
     - The linear-load sketch converged only with an ideal 1 MH hold path on each stage-2 input, and the plan carried its figures without that warning, so step 4a built the ill-conditioned bias of finding P1.
     - medium
     - An ideal element that a sketch needs to converge is named as a risk in the plan beside the figures that depend on it, and the design removes the need before the step is filed.
     - ``tests/test_stage2.py::test_path_has_no_ideal_element`` holds the whole path to kit devices and the project's cells, and ``tests/test_path_op.py::test_settled_op_converges_by_newton`` settles it with no hold path.
     - shown
   * - P5
     - Under pseudo_res_short the INP input device is off and stage 1's nodes are held by leakage. A bench that exits with an error on a poor op voids the row at every corner, so the fault would count as not caught with the gain collapsed.
     - high
     - A command bench exits with an error only when ngspice fails or a figure cannot be printed, prints how its op converged and its gap to the sweep as figures held by the project's rows, and each fault's row runs on the faulted copy at every corner with ``signoff sim`` before the fault is listed.
     - The path benches of the main sign-off run and the ``pseudo_res_short`` fault.
     - step 4c
   * - P6
     - A ``[[goal]]`` reads only the figures that sign-off reports, so goals on a bench's own figures stop the run with "this run measured no figure".
     - medium
     - The project's bounds are ``[[spec]]`` rows of its own configuration, each saying that it is not a row of the specification, and ``[[goal]]`` is kept for formulas of reported figures.
     - The rows ``stage1_current``, ``bias_current``, ``sense_stage1``, ``sense_cm_error`` and ``sense_drop`` of the main sign-off run.
     - shown
   * - P7
     - Once every bench and fault exists, one whole run holds about 160 settled runs on the extracted netlist, about 30 s each on two cores within 40 minutes, while nothing had been timed on the extracted path.
     - medium
     - One settled run of each bench is timed on the extracted netlist at tt and ss_cold and the whole run projected. Mismatch samples settle from the nominal point with a short sweep, ``reltol=1e-5`` is set only in DC and sweep decks, and the largest trim setting comes from a committed table.
     - The timing of one settled run of each bench on the extracted netlist and the projection of the whole run.
     - step 4c
