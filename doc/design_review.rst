=============================
INDAR design review
=============================

1. Result
=========

The plan of the slice was reviewed against its requirements before any design work. Each failing case below was worked by hand, the plan was fixed where the case held, and the test or run that covers the fix is named. Later readings of the plan added cases S1, S2, D1, D3 and D4, and case C1 records a change of the architecture made during design, with the failing case that forced it. The table lists every case.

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
     - ``ctle`` prints the level means. The model's compression and the slicer-distance figure are not built yet (link model).
   * - R2
     - The pulse response's peak is not the eye centre, and the slicer's aperture delay was ignored.
     - blocks ``model_eye_slow``
     - The model sweeps the phase in 1/32 UI steps on the lane's symbols and sets the bench clock from the clock bench's path delay.
     - ``lane`` prints the model eye at the chosen phase and at 1/16 UI either side. The aperture-delay term and its pytest are not built yet (link model).
   * - R3
     - The logic captured the 12-bit bus on the edge that launched it.
     - corrupts words on silicon
     - The demultiplexers launch on the falling edge of ``clk320``, the logic captures on the rising edge, and the flow gets an input delay of 1.6 to 2.3 ns.
     - ``demux`` launches on the falling edge (lane run), and ``rx_logic`` captures on the rising edge. The flow's slack is not built yet (logic flow).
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
     - ``clock`` prints k, τ and the ripple; ``ramp`` prints the ramp skew and the loop-off skew at both supply ends.
   * - R7
     - A search tolerance of 8 counts widened the plateau beyond the eye.
     - costs margin
     - Tolerance of 1 count by default, at most 31.
     - Logic bench cases ``long_route_centred`` (every code within 2 LSB of the model's eye centre) and ``tolerance_register`` (1, 31, and a write of 40 reading 31), row ``logic_failures``.
   * - R8
     - Random mismatch between the main and the replica receiver was neither budgeted nor simulated.
     - costs margin
     - A budget of 1.5 ps sigma with input pairs of about 7 µm², and a mismatch row.
     - ``clock_mismatch`` over 10 fixed-seed samples (row ``skew_mismatch``). The input-pair budget was superseded by case C1.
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
   * - S1
     - On the short route with outer levels near ±300 mV, the high slicer's plateau ends beyond the DAC's +250 mV once a 50 mV offset adds to it, so the search fails on an open eye.
     - blocks training on the short route
     - The CTLE's gain puts the short route's outer levels at ±200 to ±225 mV at minimum boost, and the DAC reaches ±313 mV or more at every corner, so a plateau shifted by a 50 mV offset still ends inside the range.
     - ``model`` trains both routes with the logic at every corner with every slicer offset at +50 mV and at −50 mV (row ``model_search_failures``); logic bench cases ``short_route_offset_plus`` and ``short_route_offset_minus``.
   * - S2
     - The symbol order at the demultiplexer outputs was undefined, and no bench joined them to the RTL.
     - corrupts every word
     - ``clk320`` falls between the odd ``q1`` capture and the next even capture, so each launch holds even ``q0``, odd ``q0``, even ``q1``, odd ``q1`` in time order with ``q0`` the older.
     - The lane's twelve outputs, sampled at each rising ``clk320``, pass through ``rx_decode``, ``rx_gearbox`` and ``rx_prbs`` (row ``lane_rx_errors``); see D4.
   * - D1
     - A boost switch driven from the wrong bit could not fail ``model_eye_slow``, because the model picked the best of the eight settings at each corner and codes 0 and 7 do not depend on the wiring.
     - fails the ``faults`` check
     - ``BOOST`` resets to one setting for each route, the same at every corner (long 6, short 2), and the model and the lane use the setting that the logic drives. The model prints the best setting beside it.
     - ``model`` prints ``boost`` and ``best_boost``, and ``lane`` the boost that the logic drove. The planted wiring fault is not built yet. With the long setting at 6, the wiring that leaves 2 units gave a model eye of 64.6 mV at ss in the boost table (``python3 -m indar.lane --boost-table``), above the 45 mV row, so that fault needs another wiring or row.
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
   * - C1
     - A replica receiver with its own front end differed from the main one by up to 42.5 ps of skew over 10 fixed-seed samples at tt, because the minimum-size starved stages and inverters after the input pair mismatch and the loop sees only the replica.
     - blocks ``skew_mismatch``
     - Architecture change: the main and replica outputs share the receiver up to the last restoring inverter, and only the splitter, the drivers and the dummy load are copied. The random delay of every slow edge then reaches both outputs and the loop removes it. What stays unseen by the loop is the mismatch of the two splitters and drivers, whose edges are fast.
     - ``clock_mismatch`` (row ``skew_mismatch``), ``clock`` and ``ramp`` at every corner.
