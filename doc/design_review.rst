Design review table
===================

The shifter's review table lists each failing case found before and during design, how severe it is, the fix that the design takes and the test or run that covers it. Where that test comes with a block that is not built yet, the row names the block, and the matching item stands on ``signoff/pending``. A row that gives a figure names the run that made it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tank sized from the series-loading formula alone ignores the twelve cascode collectors on each side and resonates at 14 to 16 GHz, so the mean gain fails everywhere.
     - high
     - L0 is sized on the whole node capacitance, w0 = [L0·(Cp + C0·Cin/(C0 + Cin))]^-1/2, with the collector capacitance that the unit-cell AC run records and what the extraction adds to it, the spiral's own capacitance and the combiner's input, and centred between slow_hot and fast_cold. The sizing prints the series-loading form beside it.
     - ``tests/test_combiner.py`` holds both forms to a hand calculation and the centring to either order of the extremes. The rows ``combiner_tank_centre`` and ``combiner_tank_prediction`` judge the tank bench on the extracted combiner with the extracted units. In ``signoff run signoff/phase_shifter.toml -D design=k24 -v`` at commit 0f8ec30 the tank peaked 0.5% below f0 at typical and within 0.9% of the prediction at every corner ("Tank and combiner", section "Benches"). ``tests/test_combiner_benches.py`` holds the bench's peak on the extracted units and the combiner's schematic to 1/(2π·sqrt(L·C)) within 3%, from the bench's node capacitance and the model's inductance ("Combiner benches", section "Tests").
   * - R2
     - The plan's first wording described a quadrature network that cannot be balanced under load.
     - high
     - The QAF follows the thesis network node by node, R in series with the opposite reactance.
     - ``tests/test_qaf.py`` holds the sympy nodal solution, the closed form and an ngspice AC run of the bare network at 141 pH, 204 fF and 52.6 ohm to 91.26 degrees within 0.5 degrees, and the loaded solve to less than 0.1 dB and 1 degree at typical.
   * - R3
     - With Q lagging I, the natural decoder steps the phase downwards and monotonic_states reads 0.
     - medium
     - The decoder gives the Q weight the sign that makes the phase rise.
     - ``tests/test_metrics.py::test_opposite_q_sign_is_not_monotonic`` reads monotonic_states 0 with the opposite Q sign. ``tests/test_decoder.py`` holds the decoder's 18 selects to the weight set at the three corners, and in ``signoff run signoff/phase_shifter.toml`` the row ``vga_phase_states`` reads 16 at each. The unit cell's own sign is held by the ``unit_negative_state`` row and the swapped-sign test.
   * - R4
     - Extracted wiring on the QAF outputs costs most of the corner phase budget, and rsil would cost more.
     - medium
     - R_I and R_Q are rppd, the spiral model includes the inductor2 feed pair, and the QAF is solved on the extracted load, the wiring of its own drawing and the extracted unit input (rows Q1 and Q2 below).
     - ``tests/test_spiral.py`` holds the model's L to a Greenhouse sum over the PCell's shapes within 5%. In ``signoff run signoff/phase_shifter.toml`` the QAF bench on the extracted cell reads 3.49 and 3.32 degrees of quadrature error at slow_hot and fast_cold, within 0.33 degrees of the prediction. The extracted states bench at slow_hot and fast_cold comes with the whole shifter.
   * - R5
     - Doubling a unit that also carries weights 2 and 3 mirrors the errors and leaves the RMS phase unchanged.
     - high
     - The fault doubles the unit that alone carries weight 1 in the Q VGA, with its tail leg and cascodes.
     - ``tests/test_metrics.py`` reproduces the finding on the weight set, 9.01 degrees with unit 1 of the Q VGA doubled and 2.87 with the same unit doubled in both VGAs. ``tests/test_vga_faults.py`` runs the fault through ``vga_tb_states``, where it reads only 4.33 to 5.14 degrees at the three corners, because twice the tail current raises the degenerated pair's gm by about 1.4 times. The fault is a listed miss.
   * - R6
     - Removing one TopVia2 cut of a 2 by 2 array leaves the net connected, so LVS passes.
     - medium
     - The fault removes every cut at one L0 terminal. The combiner reaches each spiral pin only through TopVia2 arrays of its own, and no route metal touches the pin box.
     - The [[fault]] entry ``tests/faults/l0_topvia2_removed.patch`` of ``signoff/phase_shifter.toml``, which removes the cuts at the centre tap. In the signoff run at commit 0f8ec30 lvs caught it ("Tank and combiner", section "Faults").
   * - R7
     - A fine-tune switch tied to a QAF node at the base bias gets almost no gate drive.
     - medium
     - Each switch sits between two MIM capacitors with its terminals returned to VSS through rppd.
     - The slow_hot operating point and the per-bit AC run come with the trim.
   * - R8
     - An untrimmed or inverted 1 dB imbalance still passes the RMS rows, and no case plants a quadrature error.
     - high
     - Locked residual rows on the I/Q ratio before and after trim and on quadrature after a planted 5% capacitor error.
     - The trim bench and the inverted-sign and mid-scale faults come with the trim.
   * - R9
     - An operating point can land on the right state of a PTAT core or level shifter that would not start or flip.
     - medium
     - A start-up transient from all-zero with supply ramps and the full code sequence. The bias cell's start-up device is the one instance XMstart, which pulls the core's PMOS gates down until the core carries current, so a patch can remove it. The select bank holds every select line at the on rail while VDD is low, so no unit is left without a collector path in the VDD ramp.
     - ``tests/test_bias.py::test_start_up_device_is_one_instance`` and ``test_ptat_current_against_hand_calculation``, which holds the core's op current to VT·ln(N)/R within 3% at typical ("Bias", section "Operating point"). ``tests/test_startup.py`` holds the start-up post script on hand-made runs, among them an operating point and a transient that both read zero and a select line one step off its rail. The signoff bench ``startup`` runs ``bias_tb_startup`` on the top cell's schematic, and ``tests/test_startup_fault.py`` runs it on a copy without XMstart at the three corners through ``make startup-fault``, outside CI for its 15 minutes. The rows ``startup_bias`` and ``code_switching`` are met on the schematic at the three corners, and the planted copy reads a bias_error_pct of 100 at each ("Bias", section "Start-up").
   * - R10
     - A read deck with intact links only cannot show the reference fault.
     - medium
     - The read bench rewrites its copy of the netlist with intact and blown links along the pattern sequence.
     - The read bench and the reference fault come with the eFuse read path.
   * - R11
     - Sixteen copies in one deck make every state a separate chip under mismatch.
     - high
     - One instance per run, with the code stepped by alterparam and reset. The unit bench already steps its three states this way.
     - ``make copies`` runs ``vga_tb_states`` stepped and as 16 copies in one deck at typical without mismatch. At commit 24c8c11 every state agreed to the last printed digit, 0 degrees and 0 dB apart against the 0.01 degree and 0.01 dB of ``altbeam.checks.copies`` ("VGAs and decoder", section "One instance against 16 copies").
   * - R12
     - The implied sign-off runs do not fit 60 minutes on 2 cores.
     - medium
     - One read transient per corner or sample, one stepped states run, a fixed-length compression run.
     - The wall time of ``.ci/run`` is given with each closing note.
   * - R13
     - Gain at slow_hot has little room once rppd lowers the PTAT current.
     - medium
     - The gain, swing and power plan of the combiner sizing takes slow_hot as the corner that bounds the trade, with the input match counted at its lossy value, and refuses a plan whose mean gain there falls below ``combiner.gain_margin_db``.
     - The stage table of "Tank and combiner", section "Plan". The extracted states bench of the whole shifter comes with the top cell.
   * - R14
     - The largest power is at a crossing, not at a CI corner.
     - low
     - The fast_hot_high crossing is run and reported.
     - The crossings report comes with the corners work.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the QAF capacitors planted 5% low, switched capacitors alone cannot pull the quadrature back within 2 degrees at fast_cold and slow_hot, where the corner error is about 6 degrees, while typical passes untrimmed.
     - high
     - The QAF solve takes the fine-tune range as a constraint, at most 2 degrees left at every corner with C 5% low, and R_I and R_Q gain trim steps if switched C cannot reach it.
     - Not built yet. The row trim_quadrature_residual binds at every corner, and the case stands on the pending list as ``unbuilt:case:qaf_finetune_range``.
   * - S2
     - Quadrature taken from the 45-degree state reads half the error (1.75 degrees for a 3.5-degree error) or none, and reads an I/Q imbalance as quadrature.
     - high
     - Quadrature error is wrap(phi4 - phi0 - 90). The trim estimate and quad_residual_deg both use it, from one function in the metrics.
     - ``altbeam.checks.metrics`` defines quadrature_error_deg and iq_ratio_db once, for the states bench and the trim. ``tests/test_metrics.py::test_quadrature_error_reads_the_whole_rotation`` reads a pure 3.5-degree error as 3.5 and the 45-degree state as 1.75, and ``test_imbalance_reads_as_ratio_not_quadrature`` reads a pure 1 dB imbalance as 0 degrees.

Unit cell
---------

The unit-cell work added these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The negative cascode pair wired with the positive sign gives the same magnitude, so a magnitude check alone passes.
     - medium
     - The unit bench prints the negative-state transconductance against the positive one with its sign.
     - The ``unit_negative_state`` row and ``tests/test_unit_bench.py``, which plants the swap on a copy of the template.
   * - U2
     - One npn13G2 finger has 28.5 ohm of emitter resistance in the kit's card (ihp-sg13g2, changelog entry Unreleased of 2024-10-14), so the unit's transconductance is well below Ic/VT at the chosen current.
     - low
     - None. More fingers at the same current would lower fT below ``unit.ft_ratio_min`` times f0 at slow_hot. The sizing records the degenerated hand value beside the simulated one.
     - ``tests/test_unit_bench.py`` holds both hand values. The bare Ic/VT comparison is an entry of "Listed misses".

Unit cell repairs
-----------------

A review of the landed unit cell, by decks of its own on the generated netlist, found these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - fT was read where \|h21\| crosses one, and the ft_slow_hot sizing run read 224 GHz for one finger at 0.538 mA and slow_hot. In the −20 dB/decade region \|h21\|·f is about 186 GHz, below ``unit.ft_ratio_min`` times f0, so the sizing rule was not met.
     - high
     - fT is \|h21\|·f at 20 GHz wherever the sizing reads it. The sizing raises the collector current in 5% steps from the design's transconductance until fT at slow_hot reaches ``unit.ft_ratio_min`` times f0.
     - ``tests/test_sizing.py`` compares the 20 GHz reading with a second one at 40 GHz within 3%, holds the result at 8 f0 or above, and tests the current search in both orders.
   * - L2
     - Every bench drove the selects from ideal sources, which short the bypasses, and the cap_cmim card has no inductance. With about 65 pH in each bypass branch the output conductance turns negative near 150 GHz.
     - high
     - An RC damper on each select line, an rppd of ``unit.damper_ohm`` in series with ``unit.damper_ff``, which holds the cascode bases resistive where the bypass branch turns inductive. Stoppers in the cascode bases made the output conductance worse and were not taken. Base stoppers of ``unit.input_stopper_ohm`` on the inputs hold the single-ended input conductance. In the stability bench on signoff's extraction of the drawing without output stoppers, with ideal base stoppers inserted, 60 ohm left −4.6 uS on each input near 18 GHz at fast_cold and 80 ohm gave a positive least.
     - The stability bench on the extracted cell with the branch inductances of the hand estimate, once and twice, the rows ``unit_stability`` and ``unit_stability_double``, and the planted removal of the dampers in ``tests/test_stability.py``.
   * - L3
     - The on cascodes sat at 1.50 V of Vce at fast_cold against the card's 1.6 V, and at 1.69 to 2.00 V with 0.5 V of output swing.
     - high
     - The select-on rail tracks VCC at the drop from ``supply.vcc_v`` to ``supply.select_on_v``, so an on cascode keeps that drop plus one Vbe. The swing budget is ``unit.output_swing_v`` peak. The sizing refuses supplies that leave no headroom, naming the design keys.
     - The rows ``unit_vce_largest`` and ``unit_vce_least`` at the three corners and their crossing rows over −40 and 85 C and both supply ends, the post script's tests, and the refusal tests in ``tests/test_design.py`` and ``tests/test_sizing.py``. The rails' levels at the three corners, and the select lines on their rails after every code step, in ``tests/test_select.py``.
   * - L4
     - Each pair collector climbed about 43 um past the capacitor row to its cascodes, 5.3 fF to VSS, which moved the gm phase by −4.1 degrees.
     - medium
     - The cascode row sits directly over the input pair, and the capacitors above them.
     - The extracted node capacitance in "vga_unit", section "Layout", and the extracted unit rows.
   * - L5
     - The tail leg is no current source at 24 GHz, so the input capacitance per base differs between differential and common-mode drive.
     - medium
     - A bypass capacitor on the tail gate inside the cell. The sizing records the input admittance per base in both drives and the common-mode rejection, for the QAF solve.
     - ``unit.ac.input`` and ``unit.ac.common_mode_rejection_db`` in ``sizes.json``, and ``tests/test_sizing.py``.
   * - L6
     - The input pair's common-mode admittance is negative from about 1 GHz up to tens of GHz, because the emitters follow the bases into the tail capacitance. A base network with too little common-mode loss could oscillate with it.
     - high
     - A pair driven in common mode is an emitter follower into its tail capacitance, so no stopper in the cell can remove the negative part, and only the termination of the bases holds it. In common mode the QAF ties the twelve bases to its inputs, so the loaded QAF reads at worst −5214 uS at its tied inputs on the schematic netlists and −1039 uS on the extracted ones. The base-bias feeds terminate the loop there. Two rppd feeds from a decoupled node are sized to give the tied inputs at least twice the worse of the two figures at every corner, 175 ohm each at typical, for 0.15 dB of differential loss at f0 ("Base-bias feeds", section "Sizing").
     - The rows ``qaf_input_common_mode`` and ``qaf_input_common_mode_double`` judge the tied QAF inputs with the feeds, and ``unit_input_common_mode`` and ``unit_input_common_mode_double`` the whole common-mode admittance at the I and Q bases, the unit's own with the QAF, the feeds and the other units as its source, with the unit branch inductance once and twice. In ``signoff sim signoff/phase_shifter.toml qaf_stability stability --corner typical,slow_hot,fast_cold`` every one of them holds at each corner on the extracted and on the schematic netlists, at least +3870 uS. ``tests/test_feeds.py`` holds the feed sizing to the worse figure in both orders and fails feeds just past the margin. ``make common-mode-kick`` kicks the common mode of the inputs with the bias cell and a centre-tapped source, and it decays at fast_cold and slow_hot ("Base-bias feeds", section "Common-mode kick").
   * - L7
     - After extraction the outputs still turn negative near 40 to 110 GHz, most of all in common mode, with no branch inductance at all. The cascode node's 4.7 fF of wiring and each signal cascode's 0.18 fF from collector to emitter metal, behind the internal base resistance of one npn13G2 finger, give it. The stability bench on signoff's extraction of the drawing without output stoppers read −247 uS in output common mode near 84 GHz at typical and −371 uS at fast_cold, and −54 uS at typical with every branch inductance set to 0.1 pH.
     - high
     - An rppd of ``unit.output_stopper_ohm`` at each signal cascode's collector, which adds R·(ωC)² of output conductance and rises with frequency as the negative part does. Ideal resistors at the two output ports of that extraction cleared the outputs from 10 ohm up, but the 20 ohm port stoppers drawn next had all the collector wiring behind them and loaded each output at f0 with 117 uS. At the collector only the cascode's own pin lies behind the stopper, and ``signoff run signoff/phase_shifter.toml`` shows a loss at f0 of 74 uS per output. With ideal resistors at the four collectors of that extraction, 40 ohm cleared every corner and 20 ohm failed at twice the branch inductance.
     - The rows ``unit_stability`` and ``unit_stability_double`` on the extracted cell.
   * - L8
     - A tail-gate source that is itself a feedback loop, as the stability bench's servo was in its first form, turned the single-ended input conductance negative near 12 GHz at slow_hot (−14 uS).
     - medium
     - Each tail output of the bias cell leaves its reference gate through one rppd, which forms a passive RC with the consumer's own tail bypass, and each reference is a diode-connected sg13_lv_nmos whose Vds an rppd in its drain sets, so no active loop closes through a tail gate. The stability bench still closes its servo on the reference leg alone and feeds tail_bias through the driver resistance.
     - ``tests/test_bias.py::test_tail_outputs_leave_through_one_rppd_each``, and the consumer currents of ``test_consumer_currents_near_design`` at the three corners ("Bias", section "Operating point").

Quadrature all-pass filter
--------------------------

The QAF work added these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Sized on the schematic load alone, with two-turn spirals and 600 fF, the extracted QAF with extracted units read 50.3 degrees of quadrature error at typical in an ngspice run of the QAF bench deck. Each extracted base holds 6.4 fF more than the schematic one, the cell's own wiring adds about 10 fF to each output and 10 fF between the two outputs of a pair, and a scratch run of the nodal model showed that point moving by 0.7 degrees per fF of output load.
     - high
     - The solve takes the extracted unit input (``qaf.base_wiring_ff`` and ``qaf.base_wiring_us``) and the ``[qaf.wiring]`` table of the design file, which ``python3 -m altbeam.wiring --cell qaf`` prints from the extraction. Sizing, drawing and extraction were repeated until the table settled. With the extracted load, two-turn spirals cannot balance at any C of the scan, because their least inductance at w 5 um, 401 pH from ``python3 -m altbeam spiral --width-um 5 --space-um 2.1 --turns 2 --diameter-um 50.59 --f0-ghz 24``, is too large. The design takes one turn at 300 fF.
     - ``tests/test_wiring.py`` fails when the committed table or the base figures drift from the current extractions. In ``signoff run signoff/phase_shifter.toml`` the QAF bench on the extracted cell agrees with the prediction within 0.04 dB and 0.33 degrees at the three corners.
   * - Q2
     - Magic gives each rppd body a node that only capacitors reach. The first own extraction of the QAF left four such nodes, and no operating point of the QAF bench converged.
     - high
     - The extraction generator moves half of each body capacitor to either end of its resistor and fails on any other node that only capacitors reach.
     - ``tests/test_extraction.py``, on a hand-written case and on the failure.
   * - Q3
     - Route inductance is not extracted. A scratch study with Grover's bar formula on the drawn QAF found 57 to 66 pH in the input row that feeds each half from the point where inp and inn split. In series in the nodal model they move the I/Q ratio by about −2.6 dB and the quadrature by −4.1 to −4.9 degrees, more than the gain trim's reach.
     - high
     - Not fixed. A floorplan that splits the inputs at the devices, or a solve that takes the estimated feed inductance, is needed before the QAF is fit for silicon.
     - The Limits section of "Quadrature all-pass filter", and ``unbuilt:check:qaf_route_inductance`` on the pending list. ``make input-rows`` puts 60 pH in each input row of the extracted QAF under the states bench, which then reads 6.78 degrees and 1.006 dB of RMS error and −2.36 dB of I/Q ratio at typical ("VGAs and decoder", section "Input row inductance").

VGAs and decoder
----------------

The VGA work added these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A bench load tuned on the schematic's output capacitance, 38.5 fF per side in ``sizes.json``, would resonate near 17 GHz with the extracted units, which carry about 87 fF per side at typical.
     - medium
     - ``vga_tb_states`` measures the node capacitance at code 0 and tunes its inductors on it at each corner.
     - The node capacitance and load inductance that the bench prints, in "VGAs and decoder", section "States bench".
   * - V2
     - Listed as cells without a layout, the vga and the decoder make ``signoff run`` hold every row of their bench to the schematic, whose units and QAF differ from the extraction (at slow_hot 5.36 degrees of RMS phase error on the schematic against 3.57 on the extraction, in runs of ``signoff run signoff/phase_shifter.toml --only spec`` with the temperature-only reference that the bench first had).
     - medium
     - The states bench includes the two schematic netlists itself, so that signoff supplies the QAF and the units as extracted. Their layouts stand on the pending list.
     - The rows ``vga_phase_rms``, ``vga_gain_rms``, ``vga_zin_variation`` and ``vga_phase_states`` in ``signoff run signoff/phase_shifter.toml``.
   * - V3
     - A random draw of six netlist mutations at review (seed 20261220) left two that no row caught, a doubled output stopper of vga_unit and its tail leg drawn twice as long (gm at slow_hot 9.97 to 8.64 mS, still above the 8 mS row).
     - medium
     - The rows ``unit_gm_recorded`` and ``unit_output_conductance_recorded`` hold the extracted unit's gm and output conductance at f0 to the sizing's own runs at each corner.
     - ``tests/test_recorded.py`` plants both in the layout and template of a copy, re-extracts it, and requires each row to fail. The gm row has about 2% of room at fast_cold, because the bench's PTAT current follows the temperature alone while the sizing's also follows the rppd spread ("vga_unit", section "Recorded figures").
   * - V4
     - The fault that doubles the weight-1 unit of the Q VGA was expected to give 9.0 degrees, the figure of a unit that weighs twice as much. Twice the tail current raises the degenerated pair's gm by only about 1.4 times.
     - medium
     - None yet. The bench reads 4.33 to 5.14 degrees, short of the 8 degrees of the row.
     - ``tests/test_vga_faults.py::test_weight1_doubled_fails_phase_rms``, a listed miss.

Tank and combiner
-----------------

The tank and combiner work added these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The plan review's power finding counted twelve units at 33.7 mW for slow_hot. The shifter has six, two VGAs of three, which ``vga_tb_states`` reads at 16.2 mW at typical. A plan that cut the unit current for power would have spent gain at slow_hot for nothing. In ``signoff run signoff/phase_shifter.toml --only spec`` on a copy of the design with ``unit.gm_ms`` 17.5 and ``unit.ft_ratio_min`` 7, 0.453 mA per device, every row held, but ``unit_transconductance`` kept 8.5% of room at slow_hot instead of 21%, and the mean gain into the bench load of ``vga_tb_states`` fell by about 0.9 dB.
     - medium
     - The power plan counts the units of the weight set, and the unit current stays at the unit sizing's 0.55 mA.
     - ``tests/test_combiner.py::test_power_plan_counts_six_units``, and the power table of "Tank and combiner", section "Power".
   * - T2
     - With the tank tuned on its whole node and nothing across it, the plan put 398 mV peak per side on the tank at fast_cold with a lossless input match, over the 0.3 V budget of the unit's headroom rows.
     - high
     - An rppd across the tank, sized for ``combiner.tank_swing_v`` at fast_cold. It follows the rppd spread, so it loads the tank more at fast_cold than at slow_hot.
     - The plan refuses a tank swing over the budget. ``tests/test_combiner.py::test_table_without_the_match_misses_the_swing_budget`` shows that a tank sized on a table without the match misses it.
   * - T3
     - With the unit's bypass and damper on the shared cascode base node and the estimated branch inductances, the combiner's output common mode read −3281 uS at fast_cold and −96716 uS near 225 GHz at typical with twice the estimates, on the schematic.
     - high
     - An rppd of ``combiner.stopper_ohm`` from cascode_bias to each cascode base. The stoppers damp the common mode, in which the shared base node is inductive, and leave the differential mode, in which that node is a virtual ground.
     - The rows ``combiner_stability`` and ``combiner_stability_double`` on the extracted combiner.
   * - T4
     - The kit's inductor3 PCell draws odd turn counts with the outer turn hanging from the centre tap, and the kit's LVS deck misreads every three-turn inductor3 of the survey.
     - medium
     - Two-turn spirals. The spiral model takes two turns only, and the extraction and the layout refuse the counts that the deck misreads.
     - ``tests/test_spiral.py``, ``tests/test_deck_survey.py``, ``tests/test_extraction.py`` and ``tests/test_layout.py`` ("Spiral model" and "Spiral extraction").
   * - T5
     - The project's Magic run left every npn13G2 emitter open and wrote le and we exchanged, and it found no inductor3 pin of a spiral placed away from the origin. The combiner is the first spiral cell with bipolars.
     - high
     - The extraction asks Magic for the Metal1 net over each emitter window and rewrites each npn13G2 with its drawn emitter count, and it places the IND texts with the spiral's placement.
     - ``tests/test_extraction.py`` ("Spiral extraction", section "Bipolar emitters").
   * - T6
     - At −15 dBm the plan puts the combiner's collectors at 455 mV peak per side at fast_cold, past the 0.3 V budget, and the combiner pair past its 1 dB point. The gain spreads by 6.4 dB from slow_hot to fast_cold, and the 2 dB margin at slow_hot leaves no room to take it out of fast_cold alone.
     - medium
     - None. The input compression row is a stretch row, and the plan reaches it at typical and slow_hot.
     - The stage loads of "Tank and combiner", section "Plan". The compression bench comes with the whole shifter.
   * - T7
     - With each cascode's collector stack on its collector pin, 0.25 um above the emitter's Metal2, the k24 extraction put 1.22 fF between collector and emitter of each cascode, and ``python3 -m altbeam.checks.stability --cell combiner --design k24 --corner fast_cold`` read −25.8 uS in the output differential mode at 126 GHz, and −17,112 uS at 159 GHz with twice the branches.
     - high
     - The collector climbs on Metal1 to the device's top edge before its stack starts, which leaves 0.51 fF, about the 0.49 fF that each pair device's own metal gives.
     - The rows ``combiner_stability`` and ``combiner_stability_double`` ("Combiner benches", section "Results").
   * - T8
     - With 50 ohm cascode stoppers and twice the estimated branch and feed inductances, the extracted cell's tank differential mode read −373 uS near 159 GHz at fast_cold. Removing the cascodes' 0.51 fF from collector to emitter, the collectors' 13.1 fF to vss or their 1.38 fF to the outputs, one at a time on copies of the extraction, each cleared it.
     - high
     - ``combiner.stopper_ohm`` is 100 ohm. On a copy of that extraction with the stoppers at 100 ohm every corner read above zero once and twice.
     - The rows ``combiner_stability`` and ``combiner_stability_double`` on the extracted combiner.

Whole shifter
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With no input match, and the QAF's rppd and the units' base stoppers ahead of the first gain, the shifter as built fails the stretch row ``noise_figure``.
     - medium
     - None. The row gates nothing.
     - ``unbuilt:bench:noise`` on the pending list.
