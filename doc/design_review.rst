=============================
INDAR design review
=============================

1. Result
=========

The plan of the slice was reviewed against its requirements before any design work. Each failing case below was worked from the plan's figures, the plan was fixed where the case held, and the test or run that covers the fix is named. Later readings of the plan added cases A1, A2, D1 to D5 and E1 to E3, the crossed corners added X1, the drawn clock receiver added L1, the review of the slice with its logic added P1, Y1, K1 and W1, and case C1 records a change of the architecture made during design, with the failing case that forced it. The review of the release and of the phase addition added S1 to S6, which keep the review's numbers, and the lesser cases SL1 to SL5. Their fixes are the phase interpolator ``clkpi`` and the phase training of the logic (architecture, sections 4.6 and 5), and each entry names the run or test that will cover it. Their figures come with the runs that land them. The review of the phase addition as built added H1 to H4 and the lesser cases HL1 to HL5. Their figures come from the project's own rule functions and case files and from the link model of the present circuits, and H2 stays open until tracking is built (architecture, section 4.7). The table lists every case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Thresholds trained on a linear model land 13 to 24 mV off the transistors' eye centres once the CTLE compresses the outer levels.
     - blocks ``lane_prbs`` at ss
     - The model applies the CTLE's large-signal transfer from a transistor staircase run after the linear sum.
     - ``ctle`` prints the level means, the model applies the compression (row ``model_eye_slow``), and the lane prints each slicer's distance from its transistor eye centre (4.3, 6.2 and 1.0 mV at tt, ss and ff in the CI run of commit 1eb5f48), which stands against the 3 mV budget in ``signoff/pending``.
   * - R2
     - The pulse response's peak is not the eye centre, and the slicer's aperture delay was ignored.
     - blocks ``model_eye_slow``
     - The model sweeps the phase in 1/32 UI steps on the lane's symbols and sets the bench clock from the clock bench's path delay.
     - ``model`` prints the eye at the chosen phase and at ±20 ps and the early and late margins (E1). The lane's bench clock is placed one aperture delay (``slicer_aperture``, 23.5 ps at tt) and one clock path delay before the phase. Pytests of the window rule on an off-centre pulse (``tests/test_model.py``).
   * - R3
     - The logic captured the 12-bit bus on the edge that launched it.
     - corrupts words on silicon
     - The demultiplexers launch on the falling edge of ``clk320``, the logic captures on the rising edge, and the flow gets an input delay of 1.6 to 2.3 ns.
     - ``demux`` launches on the falling edge (lane run), and ``rx_logic`` captures on the rising edge. ``flow`` prints the setup and hold slack of each of the twelve ``data_in`` paths at the kit's slow and fast corners, with the worst as ``bus_setup_slack_ns`` and ``bus_hold_slack_ns`` (0.952 ns and 0.769 ns in ``signoff sim`` of commit a9eaaaf, routed layout with extracted parasitics).
   * - R4
     - An 80-symbol run cannot compare 127 bits.
     - blocks ``lane_bits``
     - 16 trailing symbols, a run that goes on by the channel delay and two ``clk320`` cycles, and alignment symbol by symbol.
     - ``lane`` prints ``bits_compared``; ``tests/test_measure.py`` compares with 0 to 3 symbols of delay and both divider start states.
   * - R5
     - The DAC's LSB window did not fit the resistor corners, and the threshold pair had no common-mode reference.
     - costs margin
     - Range of at least ±250 mV with an LSB of 1.97 to 3.0 mV, and a ``vcm`` port from a replica of the CTLE's output common mode.
     - ``model`` and ``lane`` print the LSB and both full-scale ends at every corner.
   * - R6
     - The loop's settling, ripple and range implied an unstated control gain and left no room for the supply ramp.
     - blocks ``loop_settling`` or ``skew_supply_ramp``
     - Budgets for k, τ and the loop-off skew's supply change, and a loop capacitor referred to the rail of the device that ``vctl`` drives.
     - ``clock`` prints k, τ with its fit residual and the ripple (rows ``loop_gain`` and ``loop_time_constant``, own); ``ramp`` prints the ramp skew and the loop-off skew at both supply ends. At ss the loop-off skew moves 86 ps across the supply range, above the 80 ps line, but the lag that the line bounds is 2.1 ps with τ of 24 ns, and that miss is listed in ``signoff/pending``.
   * - R7
     - A search tolerance of 8 counts widened the plateau beyond the eye.
     - costs margin
     - Tolerance of 1 count by default, at most 31.
     - Logic bench cases ``long_route_centred`` (every code within 2 LSB of the model's eye centre) and ``tolerance_register`` (1, 31, and a write of 40 reading 31), row ``logic_failures``.
   * - R8
     - Random mismatch between the main and the replica receiver was neither budgeted nor simulated.
     - costs margin
     - A budget of 1.5 ps sigma with input pairs of about 7 µm², and a mismatch row.
     - ``clock_mismatch`` over 10 fixed-seed samples (row ``skew_mismatch``), and ``make mismatch-ss`` at ss. The input-pair budget was superseded by case C1. The settled skew of the samples spreads with a sigma of 4.5 ps at tt after the splitters and drivers were resized (5.2 ps before, 6.5 ps at ss on the earlier drivers), above the 1.5 ps line, while the worst sample stays within 20 ps. The copied outputs alone give 2.7 ps open loop, and the pump's random up-to-down mismatch (up to 1.09 %) most of the rest, and that miss is listed in ``signoff/pending``.
   * - R9
     - Bring-up had no failure path after offset calibration.
     - costs diagnosability
     - Flagged slicers keep code 0, a search at a DAC end sets ``search_fail``, ``ready`` needs every flag clear, and a boost or route write searches again.
     - Logic bench cases ``offset_beyond_dac`` (row ``logic_timeout_flagged``), ``closed_eye``, ``plateau_at_dac_end``, ``boost_write_after_ready`` and ``reset_during_search``, rows ``logic_failures`` and ``logic_cases``.
   * - R10
     - One block bench per corner could not fit its CPU budget.
     - blocks the 30-minute CI
     - Rows sit on short benches, and the faults aim at short benches.
     - The CPU time of each bench is read from the sign-off logs and given in the datasheet.
   * - R11
     - The timing window's arithmetic gave 100 ps of setup where it claimed 300 ps.
     - margin in the circuit
     - The capture lies T/2 + t_div after the decision's edge, with t_div of 100 to 400 ps.
     - ``lane`` prints the demultiplexers' setup and hold margins from the transistor run.
   * - A1
     - On the short route with outer levels near ±300 mV, the high slicer's plateau ends beyond the DAC's +250 mV once a 50 mV offset adds to it, so the search fails on an open eye.
     - blocks training on the short route
     - The CTLE's gain puts the short route's outer levels at ±200 to ±225 mV at minimum boost, and the DAC reaches ±313 mV or more at every corner, so a plateau shifted by a 50 mV offset still ends inside the range.
     - ``model`` trains both routes with the logic at every corner with every slicer offset at +50 mV and at −50 mV (row ``model_search_failures``); logic bench cases ``short_route_offset_plus`` and ``short_route_offset_minus``.
   * - A2
     - The symbol order at the demultiplexer outputs was undefined, and no bench joined them to the RTL.
     - corrupts every word
     - ``clk320`` falls between the odd ``q1`` capture and the next even capture, so each launch holds even ``q0``, odd ``q0``, even ``q1``, odd ``q1`` in time order with ``q0`` the older.
     - The lane's twelve outputs, sampled at each rising ``clk320``, pass through ``rx_decode``, ``rx_gearbox`` and ``rx_prbs`` (row ``lane_rx_errors``); see D4.
   * - D1
     - A boost switch driven from the wrong bit could not fail ``model_eye_slow``, because the model picked the best of the eight settings at each corner and codes 0 and 7 do not depend on the wiring.
     - fails the ``faults`` check
     - ``BOOST`` resets to one setting for each route, the same at every corner (long 6, short 2), and the model and the lane use the setting that the logic drives. The model prints the best setting beside it.
     - ``model`` prints ``boost`` and ``best_boost``, and ``lane`` the boost that the logic drove. Planted fault ``tests/faults/ctle_boost_bit.patch`` (b1's and b2's switches copied from b0's lines, so setting 6 switches in no unit) fails ``model_eye_slow`` (22.7 mV at ss in a patched copy). No single switch driven from a wrong bit fails the row, because every such wiring leaves at least 2 of the 7 units at setting 6 (67.1 mV at ss with 2 units); the model notes list every wiring tried.
   * - D2
     - Once ``clkrx`` is drawn, a pump-swap patch to its schematic alone changes only LVS, and ``skew_settled`` no longer catches it.
     - fails the ``faults`` check once the layout lands
     - The patch exchanges up and down in the schematic and in the layout script alike, and its build draws again, so that signoff extracts the patched layout and LVS still matches.
     - Planted fault ``tests/faults/pump_swapped.patch`` swaps ``clk_r`` and ``clkb_r`` on the four steering gates in ``circuits/clkrx.sp`` and the two bus taps of the steering columns in ``layout/clkrx.py``, with ``build = "make layout"``. It runs in ``signoff/clkrx.toml`` on the drawn block's settle and fails ``clkrx_skew_settled`` at every corner (257.3, 30.9 and 286.0 ps at tt, ss and ff in the CI run of commit 8358fdd). On bench ``clock`` of ``signoff/indar.toml``, where it ran before, it read 257 and 288 ps at tt and ff and 18.9 ps at ss (CI run of commit 1eb5f48).
   * - D3
     - A closed eye did not set ``search_fail``, because the count passes through its target on a plateau of one to three codes even where the levels overlap.
     - ``logic_failures`` by seed; ``ready`` on a closed eye
     - A plateau counts only if its longest run of adjacent codes within tolerance spans at least 4 codes (the longest run, so that noise at the plateau edges does not fail an open eye).
     - Logic bench cases ``closed_eye`` (an eye that is just closed) and ``narrow_eye`` (an open eye narrower than 4 codes).
   * - D4
     - Nothing that gates CI joined the demultiplexer's word order to ``rx_decode``. Idle symbols gave 12 to 16 checker errors on a correct lane, and a shared misreading of the order would pass.
     - corrupts every word with no failing row
     - The checker's count is cleared at the row of the first compared symbol, whose word the check aligns to start there, and read after the word that holds the last one. The lane's 16 preamble symbols keep the idle symbols out of the count.
     - Row ``lane_rx_errors`` at every corner; ``tests/test_lane.py`` swaps ``q0`` and ``q1`` (the count then fails) and moves the data 0 to 15 symbols against the rows (the count stays zero).
   * - D5
     - The lane's even/odd sampling skew (−6.6, −20.8 and +17.4 ps at tt, ss and ff) differed from the clock bench's by up to 9 ps, where the budget gave 2 ps.
     - eats the timing margin; misses 20 ps in the lane
     - The cause was the lane's start. With ``.ic`` on ``vctl`` alone and the bench clock static at the operating point, the pump steered one way until the first clock edge reached the replica, and the loop then removed that error across the compared symbols (``vctl`` drifted by about 7 mV over them). The lane now holds ``vctl`` at the clock bench's settled mean and releases it at the settle run's ripple phase. The clock deck started as the old lane reproduced its skew and drift without the lane's load, so the live load was not the cause.
     - Row ``lane_sampling_skew`` (own, at most 20 ps at every corner). On the extracted clock receiver the lane gave −1.2, −1.1 and −2.2 ps at tt, ss and ff, within 1.2 ps of the clock bench's settled mean (CI run of commit 1eb5f48), and that gap replaces the budget's 2 ps line.
   * - E1
     - The largest-eye phase sat at the early edge of the opening, so skew and jitter closed the eye from its steep side.
     - costs the timing margin and the stretch row
     - The phase maximises the smallest eye over ±20 ps around it, and the model prints the eye at ±20 ps and the early and late margins to 45 mV and to zero.
     - ``model`` at every corner on both routes, and ``doc/bathtub_tt.png``. At the long route's register setting the rule keeps the largest-eye phase (the window's ends stay above 78 mV), while on the short route at ss it moves the phase 24 ps later. The long route's early margin to 45 mV is still only 37 ps at tt, and ``timing_margin_ui`` (stretch) reads 0.12 to 0.14 UI against 0.2 UI.
   * - E2
     - The charge pump balanced only near ``vctl`` = 0.45 V, which left 16.9 ps of settled skew at ss and 13.0 ps at ff before mismatch.
     - can miss ``skew_settled``; misses the 10 ps stretch row
     - A replica pump branch, with its switches closed, is held at ``vctl`` by an amplifier that sets the gate of both up sources, so up equals down at whatever ``vctl`` the loop settles to.
     - ``clock`` prints both currents at the settled ``vctl`` from DC sweeps of 0.3 V to 0.75 V (row ``pump_mismatch``, own, at most 1 %); ``make mismatch-ss`` runs the ten mismatch samples at ss, recorded in the datasheet. With mismatch the pump's up and down differ by up to 1.09 % on two of ten seeds at tt, above the 1 % that the budget sets for every sample, which is listed in ``signoff/pending``.
   * - E3
     - The loop's time constant at ss (13.3 ns) was not a trusted fit.
     - leaves a budget unshown
     - τ is fitted from the largest error after enable to the first cycle within the band plus the settled ripple, and the fit fails on fewer than 8 points, a growing error or a residual above 0.1.
     - ``clock`` prints τ and ``tau_residual`` at every corner (row ``loop_time_constant``, own, at most 60 ns); pytests on a known exponential with ripple, too few points and a large residual. At ss the loop-off skew lies within a few ps of the settled skew, so the fit has little to work on there; a driver sizing that brought them within 6 ps left no fit and failed the row, and the kept sizing fits 34 ns on the schematic and 41 ns on the extracted block (CI run of commit 1eb5f48).
   * - X1
     - At the crossed corners the CTLE's level mismatch fell to 0.895 at ss, 1.14 V, −25 °C, and further figures missed the architecture's budgets there.
     - blocks ``rlm_short`` on silicon at a legal corner
     - The CTLE's tails were widened and its reference resistor raised (RLM 0.908 there). The output common mode at ff, 1.14 V, 125 °C (0.743 V against 0.75 V) and the slicer's delay and hysteresis at ss, 1.14 V, −25 °C (494 ps and 5.3 mV against 400 ps and 3 mV) stand as listed misses after three or more attempts each.
     - ``make crossed`` (outside CI), recorded in the datasheet; the misses stand in ``signoff/pending``.
   * - L1
     - On the first drawn block the loop settled to 17.7 ps of skew at tt against 1.0 ps on the schematic. The wiring of the pump's switched source nodes (``cu`` 7.5 fF, ``cd`` 9.8 fF, run 30 to 60 um from the source arrays to the steering switches) holds charge through each steering transition that lands on ``vctl`` unevenly, so the pump acts as if up and down were mismatched.
     - can miss ``skew_settled``; misses the 10 ps stretch row
     - The source units of each matched row are paired in the middle of the common-centroid row, with the steering switches directly above them, so ``cu`` and ``cd`` are a few um of Metal1 (1.7 fF and 1.0 fF). Runs with single nets' wire capacitance removed from the extracted netlist found the cause (clock receiver layout notes, section 2).
     - ``clock`` on the extracted block at every corner (row ``skew_settled``, 1.87, 3.99 and 2.14 ps at tt, ss and ff in the CI run of commit 1eb5f48), and ``signoff/clkrx.toml`` (row ``clkrx_skew_settled``).
   * - C1
     - A replica receiver with its own front end differed from the main one by up to 42.5 ps of skew over 10 fixed-seed samples at tt, because the minimum-size starved stages and inverters after the input pair mismatch and the loop sees only the replica.
     - blocks ``skew_mismatch``
     - Architecture change: the main and replica outputs share the receiver up to the last restoring inverter, and only the splitter, the drivers and the dummy load are copied. The random delay of every slow edge then reaches both outputs and the loop removes it. What stays unseen by the loop is the mismatch of the two splitters and drivers, whose edges are fast.
     - ``clock_mismatch`` (row ``skew_mismatch``), ``clock`` and ``ramp`` at every corner.
   * - P1
     - The PRBS checker only predicted each bit from the received bits 7 and 6 before it. Fed 100 words of zeros (3200 bits, a lane held at the lowest level) it counted no error, stopped words also read zero, one wrong bit counted three times, and no register told how much was compared.
     - the slice's own test reports a dead link as clean
     - ``rx_prbs`` runs its own PRBS7 generator, seeded from the received bits. It locks on a word whose 16 newest bits all follow from the 7 before them with a non-zero state, then counts each wrong bit once in ``ERRORS`` and each word compared in ``CHECKED`` (0xB), and drops the lock on a word with 8 or more wrong bits. ``prbs_lock`` is in ``STATUS``. The lane takes the count only with ``prbs_lock`` set and ``CHECKED`` equal to the words that hold the compared symbols, and otherwise counts every bit of those words as wrong.
     - Logic bench cases ``prbs_all_zero_words``, ``prbs_all_one_words``, ``prbs_stopped_words``, ``prbs_word_boundaries`` (one wrong bit at bit 31 or bit 0 counts once), ``prbs_burst_and_relock``, ``prbs_saturation`` and ``prbs_lane_preamble`` (row ``logic_failures``). Row ``lane_rx_errors``, read in lock at every corner (0 bits in 5, 5 and 4 words compared at tt, ss and ff in the CI run of commit 8358fdd). ``tests/test_lane.py`` holds the lane's twelve outputs at level 0, which makes the row read 128, and swaps ``q0`` and ``q1``.
   * - Y1
     - The settled skew of the ten mismatch samples spread with a sigma of 3.9 ps at tt on the extracted block and 6.5 ps at ss on the schematic, so \|mean\| + 3σ came near 21.5 ps at ss while each sample met 20 ps.
     - misses ``skew_settled`` on silicon at a yield that ten samples cannot show
     - The yield line \|mean\| + 3σ ≤ 20 ps at tt and ss. The ss run was repeated on the extracted block. An outlier sample (−24.7 ps at ss) was taken apart on its own draws: the up steering switches carry the source current in saturation, so the source node ``cu`` steps between the two paths by their threshold mismatch once a cycle (21 mV in that sample against 2.5 mV without mismatch), and that charge reaches ``vctl`` where the static replica cannot see it. The up switches and their replica are now 2 µm by 0.26 µm, which brought the sample to −2.2 ps. Enlarging the pump sources for area alone made that sample worse, and enlarging the down switches too unbalanced the pump.
     - Row ``skew_mismatch_yield`` (statistic 3sigma over the ten samples of ``clock_mismatch`` at tt, 16.6 ps in ``signoff sim`` of commit af7488e) and the printed sigma row ``skew_mismatch_sigma``; ``make mismatch-ss`` reads 23.9 ps at ss, which stands with three recorded attempts in ``signoff/pending`` (``mismatch_yield_ss``), and the datasheet gives both corners.
   * - K1
     - The threshold pair hangs on the DAC's 3.9 kΩ loads and the data pair on the CTLE's 367 Ω loads, so the StrongARM's kickback was taken to move the two gate pairs unequally. The worst slicer sat 6.2 mV from its transistor eye centre at ss, and the model's eye read 10.4 to 12.1 % above the transistors' at every corner, because the model held no kickback term.
     - costs eye margin; leaves the model optimistic
     - A development deck showed the opposite sign: the data gates, kicked by three slicers at once, fall 52 mV within 30 ps of the edge against 11 mV on the threshold gates, so decoupling the DAC outputs made the balance worse. Each DAC now drives its threshold gates through 200 Ω (``xgate_p``, ``xgate_n``), which makes the in-situ threshold step one aperture delay after the edge equal the DAC's own step (ratio 0.99 at tt and ff, 1.02 at ss) and carries no DC current. The model scales the slicer input by 1 − k, where k is the kickback pull measured at its corner from the two frames of the in-situ threshold ramp (about 9.3 % at tt). The slicer's comment states that its symmetry holds only where both pairs see the same source impedance and kickback.
     - ``lane`` and ``lane_short`` print ``model_eye_error_pct``, ``slicer_distance_mv`` and ``kickback_pull_pct`` at every corner (row ``model_agreement``; the distance against its 3 mV budget in ``signoff/pending``), and ``model`` prints the in-situ step at both frames. Pytests of the pull on the model's eye and the pattern shares (``tests/test_model.py``, ``tests/test_lane.py``).
   * - W1
     - The layout script drew the replica's 100 µm spine as 10 Ω, but extraction is capacitance only, so that spine had no resistance in any extracted bench while the lane and the clock decks gave each main spine 10 Ω.
     - misleading; about 1 ps on the main clock pins
     - Both spines are simulated alike, as capacitance only: the main spines in ``circuits/lane.sp`` and the clock decks are 0 V sources with their wire capacitance, and the layout script's comment and the datasheet's load claim say so. The 10 Ω moved the settled mean skew by 0.01 ps and the path delay by 0.35 ps at tt when measured once. The replica's dummy load is drawn as one wide NMOS and PMOS a phase with the gate area of the lane's clock pins (extracted fingers 250 to 216).
     - ``lane`` and ``lane_short`` print the lane's sampling skew beside the settled mean of their own clock settle (``settle_skew_final_ps``) and the gap (``skew_gap_ps``) at every corner; ``tests/test_clkrx_load.py`` checks the dummy load's gate area and that the main spines carry no resistance.
   * - S1
     - The lane places the bench clock at each corner's own model phase, from a settled clock path of 760, 900 and 1098 ps at ff, tt and ss. With the bench clock held at the typical corner's phase, the long-route lane on the extracted clock receiver read an eye of 44.1 mV at ss and 21 errors in 128 bits with no checker lock at ff. A host forwards its clock at one phase.
     - the released slice fails its binding rows at ss and ff under a fixed clock phase
     - A phase interpolator between the clock pads' termination and the clock receiver, whose code the logic trains at bring-up, and a lane whose bench clock sits at one pad phase at every corner and on both routes.
     - The rows of ``lane`` at every corner and of ``lane_short`` at tt, with the bench clock at one fixed pad phase and the lane on the trained code. Rows ``phase_margin`` and ``phase_training_flags`` of ``model``, trained from four pad phases.
   * - S2
     - Limited quadrature clocks with 80 ps edges leave the interpolator's summing node flat for about 257 ps at the middle code of each quadrant, so that code has no defined crossing, one of the steps beside it is at least 144 ps, and chatter there can give ``clkdiv`` an extra edge.
     - the block cannot meet its step row; a code can upset the divider
     - No hard limiting ahead of the interpolator. The edges at its summing node span at least T/4, and ``clkrx`` restores them.
     - Rows ``pi_step_max`` and ``pi_extra_crossings`` of the ``clkpi`` bench at every corner.
   * - S3
     - The loop starves only the rising edge of ``clk``, so the settled ``clk`` path differs from the loop-off path by +49, −15 and +76 ps at tt, ss and ff. A model that takes the loop-off path delay, and the phase of code c from the mean of both edges, trains thresholds up to 76 ps from where the lane samples.
     - the lane no longer checks the operating point that the logic would choose
     - The path delay is taken from the settled loop with ``clkpi`` in place at code 0, and the phase of code c from the rising edges of ``clkb``, which the loop does not move. The lane prints its measured sampling instant less the model's t(c).
     - The lane's sampling instant less the model's t(c) at the trained code, its own row, within 10 ps at every corner; row ``model_agreement``.
   * - S4
     - At tt the centre of the half-height run lies about 51 ps after the model's optimum, in a window from −25 ps to +100 ps. Rounding, the choice between two middle codes and a count flipped by noise can move the trained phase to about +88 ps. Pad phases of 0, T/4, T/2 and 3T/4 are whole multiples of 16 codes, so four trainings see one alignment.
     - the margin row can pass on the bench and fail at another pad phase
     - Pad phases a different part of a step apart (0, T/4 + T/256, T/2 + T/128, 3T/4 + 3T/256) and a make target over eight. The rule's fraction and offset are chosen on the model at every corner and on both routes and stated in the datasheet, with a step target of 36.6 ps.
     - Row ``phase_margin`` over the model bench's trainings; the eight-phase sweep ``make phase-sweep`` at every corner, recorded in the datasheet.
   * - S5
     - A phase step of 2^18 cycles makes every training about 311,000 cycles. Ten trainings a corner in the model bench, 22 trained logic cases run three times with two planted faults, and a ``clkpi`` bench with its fault at three corners add about 43 CPU-minutes to the 144.6 of the last CI run.
     - CI overruns its 150 CPU-minutes
     - Training over one unit interval (32 codes), coarse and then fine, within 2^17 cycles; six trainings a corner in the model bench; logic cases that do not test the phase start from a set code; the interpolator fault on a step row at tt alone; the heaviest decks cut first.
     - The user time of the clean-clone CI run (``time bash .ci/run``), given in every closing note and in section 9 of the datasheet.
   * - S6
     - The lane holds ``vctl`` at the value that a clock settle from the pads reached. With ``clkpi`` at the trained code, its duty error of up to 20 ps moves the loop's target by about 22 mV at ss and its delay moves the release off the settle's ripple phase, so the compared symbols would see a mean skew of about 9 ps moving across them.
     - the lane's skew row would measure the bench's start, not the slice
     - After training, the lane's clock settle runs with ``clkpi`` at the trained code, and that settle's value and ripple phase set the lane's start.
     - The lane's skew gap against its own clock settle at the trained code (``skew_gap_ps``) at every corner.
   * - SL1
     - A slicer that timed out has no plateau at any code, so an eye height taken as the minimum over all six slicers sets ``phase_fail`` whenever one slicer times out.
     - lesser; a single flagged slicer stops phase training
     - The minimum is taken over the slicers that calibrated without a time-out.
     - Logic bench case of a slicer beyond its DAC, after whose time-out the other five still train the phase.
   * - SL2
     - A fraction field in ``PHASE`` would restart phase training on every manual write of the code.
     - lesser; manual eye scans retrain
     - The fraction of the phase rule lies in ``TOL``.
     - Logic bench cases on the fraction field of ``TOL`` and on manual phase codes.
   * - SL3
     - ``rx_seq`` counts each step in 16 bits, too few for the phase step's time-out.
     - lesser; the phase step's time-out cannot be counted
     - The phase step's counter is sized to the step.
     - Logic bench case in which the phase step ends at its time-out.
   * - SL4
     - A binary phase code that changes several bits at one step can select a code half a period away for an instant.
     - lesser; a glitch or lost edge at ``clkrx`` and ``clkdiv``
     - The logic drives the code on ``phase[5:0]`` in reflected Gray code, so one step changes one pin, and the code moves one step at a time.
     - Logic bench checks on every case that the phase pins carry the Gray code of ``PHASE`` and that each change of the code is one step.
   * - SL5
     - After training, a change of supply moves the clock path against the data path, and nothing tracks it. At tt the clock receiver's edges already move about 50 ps apart over the supply range with the loop off.
     - lesser; the drift after training is not shown
     - The model bench prints the drift of the trained phase per 100 mV of supply, from the settled clock path and the data path's pulse peak at the corner's supply ±60 mV, as the figure that a tracking loop must cover.
     - The model bench's drift per 100 mV at every corner.
   * - H1
     - At tt the long route's eye height against the code has a main peak one code wide (34 DAC codes, 27 to 28 beside it) and a late plateau of 24 to 25 codes. When the peak lies an odd number of codes from the sweep's first code, the largest coarse height is 27, two runs pass the 7/8 level and the rule keeps the first. From reset at pad phase 27T/64 (659.2 ps) on the typical case file, training set code 18, 260.6 ps before the optimum, and a retraining after a ``BOOST`` write at pad phase T/4 set code 30, 235 ps from it. Over 256 pad phases and 32 starting codes 99 of 8,192 trainings ended below 20 ps, and on case files of the present circuits 10 of 1,024 at tt and 32 at ss did. The benches' pad phases and the eight-phase sweep never reach those phases.
     - ``phase_margin`` fails by about 220 ps at tt for pad phases that a host can send
     - After the coarse sweep the rule measures the codes beside the tops of the two highest coarse runs, takes the largest height found as the reference for the fraction, and keeps the widest run against it, with a centre shift of +1 code and the centre rounded up. The review's run that holds the largest height was not taken, because a one-code spike where the short route's eye closes is as tall as the flat top (73 of 24,576 trainings at ss wrong), and the codes beside the largest coarse code alone missed the top with one code of height error (sampling phase notes, section 13).
     - Logic bench cases ``phase_pad_27_64`` (from reset) and ``boost_write_after_ready`` (a ``BOOST`` write after ``ready`` at pad phase T/4), each ending at least 20 ps inside the window (row ``logic_failures``). ``tests/test_phase_rule.py`` runs the rule on each corner's case file over 64 pad phases and 16 starting codes (no training below 20 ps, worst 50.5, 40.0 and 50.5 ps on the long route at tt, ss and ff). ``make phase-rule-sweep`` over 256 pad phases, 32 starting codes and offsets of 0 and ±50 mV found none below 20 ps (worst 42.9, 30.8 and 42.4 ps, sampling phase notes). The ``model`` bench's trainings ``long_pad0t_plus_rewrite`` and ``long_pad256t_minus_rewrite`` retrain from the trained code after a ``BOOST`` write, and row ``phase_margin`` (54.3, 35.6 and 57.7 ps at tt, ss and ff in ``signoff sim`` of commit bff743d at tt and ss and bd842aa at ff).
   * - H2
     - Nothing tracks the supply or the temperature after training. The sampling instant drifts against the data by −35.5, −33.2 and −26.0 ps per 100 mV at tt, ss and ff, so a training at ss at 1.26 V that sat 18.4 ps inside the late edge ends 21.4 ps outside it at 1.14 V. On the link model a slice trained at −25 °C and run at 125 °C on the fast process (1.26 V) saw its outer levels fall to 0.81 of trained and its sample move 80 ps late, and the transistor lane there (schematic) made 5 bit errors in 128 on the codes trained cold.
     - errors with ``ready`` high after the die warms at the fast corner; no margin left at the others
     - Not yet tracked. Tracking of levels and phase from an eye monitor with its own interpolator, receiver and slicer is planned (architecture, section 4.7).
     - The ``model`` bench prints each training's margins after the supply drift to each end of the supply range. Rows ``track_flags``, ``track_slicer_margin`` and ``track_window_margin`` stand in ``signoff/pending`` until tracking is built.
   * - H3
     - The closing figure of 271.8 CPU-minutes was measured beside other runs and is about 136 minutes on 2 cores, past CI's 120. With nothing else running the same main took 141.8 CPU-minutes, about 75 minutes on 2 cores.
     - no commit lands on a 2-core machine once CI passes about 200 CPU-minutes
     - CI's cost is measured on a quiet machine, each addition pays for itself, and the model bench's boost fault, the logic faults and the phase cases are kept short.
     - The user time of a clean-clone CI run (``time bash .ci/run``) with nothing else running, given in each closing note.
   * - H4
     - A bring-up with ``manual`` set goes straight to its written code and leaves the training target at 0. Clearing ``manual`` with the same route started no training, so the code walked to 0 while ``ready`` stayed high. On the typical case at pad phase 463.9 ps a manual bring-up at code 6 followed by clearing ``manual`` put the phase 81 ps before the window's early edge, and 69 of 381 even-phase decisions were wrong with no noise. The logic bench's own case asserted code 0 there.
     - wrong data with ``ready`` high after an ordinary register sequence
     - Clearing ``manual`` trains the phase and searches again, with ``ready`` low until both end, because the trained thresholds that leaving manual restores would not match a held code.
     - Logic bench case ``phase_manual``: a manual bring-up at code 6 from pad phase 463.9 ps, an eye scan, then ``manual`` cleared, after which ``ready`` must fall, the phase must step and train to at least 20 ps inside the window, and the checker must count no error in lock (row ``logic_failures``).
   * - HL1
     - The model's jitter term (1.0 ps rms) left out the interpolator's 1.8 to 2.0 ps rms from ``.noise``, which takes 6 to 7 ps off the early edge of the long route's window and about 3 ps off its late edge.
     - lesser; the model's window and ``phase_margin`` are optimistic
     - The model's jitter term takes the interpolator's ``.noise`` figure, from its noise deck run in the same command.
     - The ``model`` bench's printed jitter term, and row ``phase_margin`` on the window that it gives.
   * - HL2
     - A fixed centre shift of two codes meets a 3:1 spread of steps at ss (14.8 to 43.9 ps), so two codes span 30 to 88 ps there.
     - lesser; the shift can use up the margin at ss
     - The centre shift is chosen on the case files of every corner, together with the rule of H1.
     - The pytest of the phase rule on each corner's case file (H1), and row ``phase_margin``.
   * - HL3
     - An asynchronous reset can move every phase pin at once (code 42 is 111111 in Gray code), which the glitch-free claim of the phase pins did not allow for.
     - lesser; the claim overstated the design
     - The claim states that an asynchronous reset moves several pins at once and is harmless while the logic is held in reset.
     - The datasheet's description of the phase pins (section 6.7).
   * - HL4
     - ``make crossed`` did not run ``clkpi``, whose quadrature depends on the passives alone, so the ``res`` and ``cap`` crossings matter to it.
     - lesser; the interpolator is unchecked at the crossed corners
     - ``make crossed`` runs the interpolator's sweep over every code at the four crossed corners and judges its step rows, its crossings and its duty error.
     - ``make crossed`` (outside CI), recorded in the crossed corners notes. In its run at revision 3141cc7 (``build/crossed``, schematic leaves) every interpolator row held at every crossing, with a largest step of 39.0 ps at ``ss_bcs`` and a worst duty error of −17.8 ps at ``ff_wcs``. ``tests/test_crossed.py`` reads the interpolator rows from a made-up sweep.
   * - HL5
     - The logic bench's phase cases ran on a case file written for an older interpolator and clock receiver.
     - lesser; the phase cases judge a link that no longer exists
     - The case files are regenerated from the present circuits at every corner, with their generator.
     - The case files of every corner in ``tests/cases/``, regenerated from the present circuits, on which the logic bench's phase cases and the phase-rule pytest run.
