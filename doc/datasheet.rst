==========================================
INDAR half-rate PAM4 receiver slice
==========================================

1. Description
==============

INDAR receives 1.28 GBd PAM4 (2.56 Gb/s) over a short package route or a long board route in SG13G2 1.2 V CMOS. A 100 Ω termination feeds a source-degenerated CTLE with a 3-bit switched boost. Three StrongARM slicers with 8-bit threshold DACs sample each of the two clock phases, and TSPC demultiplexers bring the six decisions down to twelve bits at 320 MHz. The bench supplies a 640 MHz differential clock at one phase to its data. A phase interpolator between the clock pads' termination and the clock receiver moves the clock over one period in 64 steps of about T/64 (24.4 ps), at the code that the logic trains on the data (sections 5.6 and 6.7). The clock receiver turns the interpolator's output into the CMOS phases ``clk`` and ``clkb``. A replica of its output stage drives a copy of the real load, and a charge pump on the replica's output steers the pull-up current of the receiver, which holds the duty cycle at 50%, so the odd samples stay T/2 after the even ones. A replica pump branch and an amplifier keep the pump's up and down currents equal at whatever control voltage the loop settles to.

The slice's logic runs on ``clk320``. It closes the clock loop, calibrates each slicer's offset with the CTLE's outputs shorted, trains the interpolator's phase code on the eye heights of the data, searches each slicer's threshold on the PRBS7 data, and decodes, assembles and checks the received words (section 6).

The analog figures come from transistor netlists simulated in ngspice 45 with the PDK's corner models, and the logic's figures from its RTL in Icarus. The clock receiver is drawn (section 5.5), and every bench that contains it (``clock``, ``ramp``, ``clock_mismatch``, ``clkpi``, ``model``, ``lane`` and ``lane_short``) simulates the netlist extracted from its layout, with wiring capacitance only. The other leaves are schematics, with estimated wire loads between them. Signoff's tables for the slice mark every row as judged on the schematic, but the clock receiver in those benches is the netlist extracted by Magic.

Every table names the run that made it. Most tables come from the clean-clone CI run of commit c11a7f0 (``time bash .ci/run`` with an empty home directory on 8 cores, which calls ``signoff run`` on ``signoff/clkrx.toml`` and ``signoff/indar.toml``). In that run the drawn clock receiver ended SIGNOFF PASS with both of its planted faults caught. The slice ended SIGNOFF OPEN, with 50 of its 54 specification items met and all four of its planted faults caught. The four items that failed are listed open in ``signoff/pending``: the interpolator's random jitter (``pi_jitter``, section 5.6) and the three tracking rows, whose parts are not built yet (section 10). The tables that come from other runs name them, among them the short route at ss and ff (section 4.3), the DAC and crossed-corner tables (sections 5.3 and 5.4), the plots and the phase rule sweep. Earlier sign-off runs and the figures that they replaced are kept in the sign-off history notes.

1.1 Pins
--------

The analog slice is the subcircuit ``lane`` in ``circuits/lane.sp``. The table lists its pins, and the logic's ports are given in section 6.1.

========================  =========  ====================================================================================================================================================
Pin                       Direction  Function
========================  =========  ====================================================================================================================================================
``pad_p``, ``pad_n``      in         data pads, 200 fF each, 100 Ω differential termination to a 0.80 V centre tap
``ckpad_p``, ``ckpad_n``  in         640 MHz clock pads, same termination, into ``clkpi``
``iref``                  in         50 µA reference current from the chip's bias generator
``en``                    in         clock loop enable (from the logic); ``vctl`` is held at its reset level while low; while high the bench clock must run without a break (section 5.2)
``short``                 in         CTLE calibration short (from the logic)
``boost0`` to ``boost2``  in         CTLE boost setting (from the logic)
``phase0`` to ``phase5``  in         interpolator phase code in reflected Gray code, pin ``phaseK`` bit K (from the logic)
``c0_0`` to ``c5_7``      in         DAC code of slicer j on ``cj_0`` (LSB) to ``cj_7``, two's complement (from the logic)
``qe0_0`` to ``qo2_1``    out        demultiplexer outputs ``q{phase}{slicer}_{half}``, launched on the falling edge of ``clk320``
``clk320``                out        logic clock, 320 MHz
``vctl``                  in/out     loop control voltage, for observation only
``vdd``, ``vss``          supply     1.2 V ±5 %
========================  =========  ====================================================================================================================================================

2. Operating conditions
=======================

The slice is specified at three corners, which the table lists.

======  =======  =====================  ======  ===========
Corner  MOS      Resistors, capacitors  Supply  Temperature
======  =======  =====================  ======  ===========
tt      typical  typical                1.20 V  27 °C
ss      slow     worst case             1.14 V  125 °C
ff      fast     best case              1.26 V  −25 °C
======  =======  =====================  ======  ===========

The bench transmitter gives 0.8 Vppd into 100 Ω with 60 ps edges and is AC-coupled with 100 nF per side. The bench clock is 0.4 Vppd at 0.8 V common mode with 60 ps edges. The slice takes 50 µA at ``iref``.

3. Channels
===========

Both channels are RLGC ladders of 50 Ω per side with skin-effect and dielectric loss, generated by ``channel/generate.py``. ``doc/channel_loss.png`` shows their loss, and the table gives their main figures.

===============  ======  ==========  ===============  =======
Route            Length  Loss at DC  Loss at 640 MHz  Delay
===============  ======  ==========  ===============  =======
short (package)  5 cm    0.31 dB     3.00 dB          308 ps
long (board)     40 cm   0.43 dB     8.00 dB          2669 ps
===============  ======  ==========  ===============  =======

The lane's decks use a rational fit of each ladder's S-parameters, made by scikit-rf's vector fitting with most of the delay taken out and carried by a lossless line in front of it (``channel/long_fit.sp`` and ``channel/short_fit.sp``, written by the same generator). ``tests/test_channel.py`` holds the fit's pulse response within 2 % of the peak of the ladder's transient pulse, the bound that the ladder meets against the inverse FFT of its S21. The table gives the errors of the fits as made.

========================================  ======  ======
Error, share of the pulse peak            long    short
========================================  ======  ======
fit against the ladder's transient pulse  0.33 %  0.62 %
fit against the ladder's inverse FFT      0.85 %  0.80 %
ladder against its inverse FFT            0.63 %  0.25 %
========================================  ======  ======

4. Lane results
===============

4.1 Lane run
------------

The whole transistor lane carries the PRBS7 period through its channel at each corner. The bench clock is held at one pad phase at every corner and on both routes, with its rising differential crossing at the clock pads on the start of an even symbol at the transmitter's source, and no figure of the model moves it. The lane command first runs the clock settle with the interpolator at code 0 and the block benches of the link model (section 4.2). The logic then trains the interpolator's phase code and the six thresholds on the link model of the corner at the route's ``BOOST`` setting (section 6.7), and the clock settle runs again with the interpolator at the trained code. A bench switch (1 TΩ when open) then holds ``vctl`` at that settle's mean while the bench clock and the replica start, and opens at the first instant after 6 ns that falls at the release phase of the bench clock (``vctl_phase_ps``), so the loop continues from the settled state, ripple included. The release phase is taken from the settle's ripple averaged over its settled cycles, at the rising crossing of the mean that is followed by the longest time above it. A crossing taken cycle by cycle is not used, because on the extracted clock receiver at ff the clock edges bring ``vctl`` near its mean twice in a cycle (lane history notes, section 1).

The transistor lane runs on the phase code and the thresholds that the logic found, with 16 preamble, 64 compared and 16 trailing symbols. The short route (``--route short``, bench ``lane_short``) runs the same clock settle and block benches and is trained at its own ``BOOST`` setting (2), with the in-situ DAC transfer and the large-signal curve measured at the long route's setting, as the model bench does for both routes. The twelve demultiplexer outputs, sampled at each rising edge of ``clk320``, pass through the logic's decoder, gearbox and PRBS checker, which locks on the preamble. Its counts are cleared at the first compared word and read after the last, with the lock and the words compared in lock (section 6.4). Each run compares 128 bits, which shows the data path working but proves no low error rate.

In CI the long route runs at every corner and the short route at tt alone, where the project's rows ``lane_short_prbs`` (no bit error), ``lane_short_rx_errors`` (no error counted by the checker) and ``lane_short_bits`` (at least 127 bits compared) bind and ``lane_short_eye`` is printed. ``make -j 2 lane-short`` runs the short route at tt, ss and ff outside CI (section 4.3).

The transistor eye is read one slicer aperture delay after each clock edge, where the slicers decide. The even slicers' measured sampling instant, one aperture delay after each rise of ``clk`` over the compared symbols, is compared with the model's instant t(c) of the trained code (section 4.2), and the difference is row ``lane_instant_error``. Beside the eye, each lane run prints:

- its even/odd sampling skew at the slicer clock pins over the compared symbols (row ``lane_sampling_skew``), the settled mean skew of its own clock settle (``settle_skew_final_ps``) and the lane's skew less that mean (``skew_gap_ps``)
- each slicer's distance from its transistor eye centre (``slicer_distance_mv``, the largest magnitude of the six)
- the mean power of each block group over the compared symbols, read through 0 V supply taps inside ``circuits/lane.sp`` (section 7), beside its energy per bit

A slicer distance is the slicer's threshold, from its code and the in-situ transfer read one aperture delay after the clock edge (section 4.2), less the transistor eye centre of its phase at the same instant, less the pattern share. Training aims at the eye centres of the periodic stream at the trained code's instant t(c), while each phase of the lane sees its 32 compared symbols at its own instant. The pattern share is the model's own difference between the two, so the distance compares transistors and model on the same symbols at the same instants.

The lanes of both routes are given in section 4.3, and their phase training and sampling instants in section 4.4. The table gives the lane's timing figures from bench ``lane`` in the CI run of commit c11a7f0 (long route, clock receiver extracted, every other leaf on the schematic).

===================================================  ========  ========  ========
Figure                                               tt        ss        ff
===================================================  ========  ========  ========
Clock rise at the slicers, 20 to 80 %                55.8 ps   75.5 ps   42.7 ps
Demultiplexer setup to its capture edge, smallest    749 ps    738 ps    763 ps
Demultiplexer hold after its capture edge, smallest  713 ps    690 ps    739 ps
Drift of ``vctl`` over the compared symbols          +2.83 mV  −2.28 mV  +0.65 mV
===================================================  ========  ========  ========

``doc/margin_scan_tt.png`` shows the smallest eye of the transistor lane and of the model on the same symbols against the sampling offset, for the long route at tt. It comes from ``python3 -m indar.lane --corner tt --folder build/lane/tt --margin-plot doc/margin_scan_tt.png`` on the circuit of commit e775ec0 with the clock receiver on its schematic, with the bench clock placed at the model's phase before the interpolator was added, and has not been redrawn since.

The lane runs of earlier circuits and the attempts on the slicer distance are kept in the lane history notes and in the link model design notes (sections 9 and 11).

4.2 Link model
--------------

The link model is a peak-distortion model of both routes. The pulse response comes from a transistor ``.ac`` run of the transmitter, channel, termination, CTLE and slicer load at the corner and boost. The CTLE's large-signal transfer is applied after the linear sum as an odd cubic fitted to the four level means of a transistor staircase driven straight into the pads. The model's optimum is the phase, among phases 1/32 UI apart, whose smallest eye over ±20 ps around it is largest. The noise at the slicer inputs comes from ``.noise`` runs of the CTLE path and of the slicer's input stage over its integration time. The clock jitter adds three terms in quadrature: 1 ps rms of bench jitter, the clock receiver's noise over the bench clock's slope, and the interpolator's random jitter. The last is the rms differential noise at the ``clkrx`` input from one ``.noise`` run at code 0 (the interpolator bench's noise deck, 1 MHz to 20 GHz), over the slowest slope of that input at any code's crossing in the phase run below. The bench prints the terms as ``clock_jitter_ps``, ``clkpi_jitter_ps`` and their total ``jitter_ps``. The aperture delay and the clock path come from transient runs of the same command. Every block figure comes from bench ``model`` (``python3 -m indar.model_bench``), and the lane bench runs the same blocks again.

The sampling instant of phase code c, counted from the start of an even symbol at the transmitter's source, is t(c) = t_pad + d_path + φ(c) + t_ap. Here t_pad is the bench clock's crossing at the pads (0 for the lane's pad phase), d_path the delay from that crossing to the rise of ``clk`` at the slicers with the loop settled and the interpolator at code 0, φ(c) the rise of ``clkb`` at code c less that at code 0, and t_ap the slicer aperture delay. The delay d_path comes from a clock settle with ``clkpi`` in place and the lane's clock load, and φ(c) from a phase run on the interpolator bench's deck (section 5.6). The phase run steps codes 0 to 31 only, and code c + 32 takes φ(c) + T/2, because it inverts both quadrature signs and so gives the same edge half a period later. Against the 64-code run that estimate differs by at most 3.8 ps at any corner (simulation cost notes, section "Model bench profile and the phase run over half the codes").

The threshold step is measured as the lane uses the slicers. Six slicers, three on each clock phase, sit behind the CTLE at the long route's ``BOOST`` setting while the bench transmitter ramps through every threshold, and each threshold is read twice from the same decisions. Read at the clock edge, before the slicers' kickback, it gives the transfer that training uses, because the model's levels carry no kickback. Read one aperture delay after the edge, where the lane reads its eye, it gives the transfer for the slicer distances (section 4.1), about 9 % smaller, because the kickback of the slicers far from their thresholds pulls the inputs towards zero while the slicer at its threshold is balanced. The model takes that pull as its kickback term, k = 1 − s_a/s_e for the steps s_e at the edge and s_a one aperture delay later, printed as ``kickback_pull_pct``. Where the model is compared with the transistors, one aperture delay after the clock edge, each value y becomes (1 − k)·y. The pull is nearly the same share at every input level, because each slicer's differential kick follows its own overdrive and the thresholds lie about zero (link model design notes, section 10). The ramp resolves each threshold to ±2.5 mV. The aperture, threshold and integration-time benches clock the slicers with linear edges whose 20 to 80 % rise equals that of the clock at the slicers in the clock settle at code 0, because the aperture delay follows the edge.

The table gives the block figures that the model takes, from bench ``model`` in the CI run of commit c11a7f0, with the clock receiver extracted and every other leaf on the schematic. The lane benches of the same run read the same block figures at every corner.

=============================================================  ===========  ===========  ===========
Figure                                                         tt           ss           ff
=============================================================  ===========  ===========  ===========
Threshold step, in situ, at the clock edge                     2.81 mV      3.04 mV      2.71 mV
Threshold step, in situ, one aperture delay after the edge     2.55 mV      2.81 mV      2.45 mV
Kickback pull k                                                9.33 %       7.57 %       9.90 %
DAC's own output step                                          2.57 mV      2.74 mV      2.46 mV
Clock rise at the slicers, 20 to 80 %, settle at code 0        56.3 ps      76.8 ps      45.1 ps
Slicer aperture delay after the clock's mid-rail crossing      28.2 ps      38.3 ps      23.1 ps
Slicer integration time                                        75 ps        104 ps       56 ps
Noise at the slicer inputs, CTLE path, long route              0.40 mV rms  0.43 mV rms  0.38 mV rms
Noise of the slicer's input stage                              0.52 mV rms  0.62 mV rms  0.49 mV rms
Noise sigma in total, long route                               0.66 mV rms  0.75 mV rms  0.62 mV rms
Jitter sigma of bench clock and clock receiver                 1.0004 ps    1.0031 ps    1.0002 ps
Interpolator's random jitter (``clkpi_jitter_ps``)             1.755 ps     2.017 ps     1.870 ps
Jitter sigma in total (``jitter_ps``)                          2.020 ps     2.253 ps     2.121 ps
Largest departure of the large-signal curve from a level mean  0.60 %       0.70 %       0.53 %
=============================================================  ===========  ===========  ===========

The model bench trains with the logic eight times at each corner (section 6.7). Six trainings start from reset: the long route from four pad phases a different part of a step apart (0, T/4 + T/256, T/2 + T/128 and 3T/4 + 3T/256) with the slicer offsets at +50 mV and −50 mV in turn, and the short route at the lane's pad phase with both offsets. Two more on the long route, at the lane's pad phase and at T/4, write ``BOOST`` again after ``ready`` with its own setting, so the phase retrains from the trained code. ``phase_flags`` counts the phase flags and time-outs of every training, the first trainings of the two rewrites included, and ``phase_margin_ps`` is the smallest distance of the eight trained instants from the nearer edge of the model's window at 1e-12.

The table gives the model's figures from bench ``model`` in the CI run of commit c11a7f0 (clock receiver extracted, every other leaf on the schematic).

===================================================================  ==================  ========  ========  ========
Figure                                                               Limit               tt        ss        ff
===================================================================  ==================  ========  ========  ========
Smallest eye at the model's optimum, long route (``eye_height_mv``)  ≥ 45 mV at ss       96.2 mV   97.2 mV   80.3 mV
Timing margin at an estimated 1e-12 (``timing_margin_ui``)           ≥ 0.2 UI (stretch)  0.125 UI  0.104 UI  0.620 UI
Phase flags and time-outs, eight trainings (``phase_flags``)         = 0                 0         0         0
Trained instant inside the window, worst side (``phase_margin_ps``)  ≥ 20 ps             54.3 ps   35.6 ps   57.7 ps
Least margin of a training over the supply (``drift_margin_ps``)     printed             32.6 ps   10.9 ps   25.5 ps
===================================================================  ==================  ========  ========  ========

The next table gives the other figures of each route, for the lane's symbols at the register's boost settings (long 6, short 2), from the same run.

================================================================  ===================  ==================  =================  ==================  ===================  ===================  ===================
Figure                                                            Limit                long, tt            long, ss           long, ff            short, tt            short, ss            short, ff
================================================================  ===================  ==================  =================  ==================  ===================  ===================  ===================
Sampling phase                                                                         2905.3 ps           2929.7 ps          3369.1 ps           903.3 ps             1001.0 ps            805.7 ps
Smallest eye at the phase                                         ≥ 45 mV at ss, long  96.2 mV             97.2 mV            80.3 mV             109.9 mV             117.5 mV             100.7 mV
Eye at −20 ps and +20 ps                                                               75.9, 85.8 mV       81.9, 85.3 mV      78.8, 79.8 mV       110.2, 109.4 mV      116.8, 117.2 mV      101.5, 100.6 mV
Early and late margin to 45 mV                                                         36.1, 146.8 ps      38.2, 170.2 ps     505.0, 102.1 ps     306.8, 203.5 ps      341.5, 112.5 ps      274.5, 297.2 ps
Early and late margin to zero                                                          56.7, 602.9 ps      58.1, 578.2 ps     528.7, 136.6 ps     511.5, 217.9 ps      602.6, 125.3 ps      417.0, 310.9 ps
Window at 1e-12, from the phase                                                        −28.5 to +109.2 ps  −26.6 to +94.5 ps  −497.7 to +99.3 ps  −257.9 to +195.9 ps  −281.9 to +101.6 ps  −233.2 to +291.0 ps
Noise and jitter sigma assumed                                                         0.66 mV, 2.02 ps    0.75 mV, 2.25 ps   0.62 mV, 2.12 ps    0.66 mV, 2.02 ps     0.75 mV, 2.25 ps     0.62 mV, 2.12 ps
Error-rate estimate at the phase, log10                                                −33.9               −24.4              −590.5              −1312                −1213                −1143
Timing margin at an estimated 1e-12                               ≥ 0.2 UI (stretch)   0.125 UI            0.104 UI           0.713 UI            0.530 UI             0.440 UI             0.620 UI
Slicers flagged in eight trainings (both routes, ±50 mV offsets)  = 0                  0                   0                  0
================================================================  ===================  ==================  =================  ==================  ===================  ===================  ===================

The error-rate estimate and the timing margin are figures of the model, not measured rates, and rest on these assumptions:

- The sampled values are those of the periodic PRBS7 stream through the large-signal curve, with every cursor folded onto the 127-symbol period.
- The thresholds stay at the eye centres of that stream at the trained phase while the sampling phase moves.
- The noise is Gaussian with the sigma above (CTLE and slicer ``.noise``) and includes no residual offset, DAC quantisation, crosstalk or supply noise.
- The jitter is Gaussian with the sigma above and acts through each sample's slope, added to the noise in quadrature.
- Each slicer error between adjacent levels costs one of the symbol's two bits (Gray code).
- The even/odd skew lies anywhere within ±20 ps, because the model bench runs no clock loop. The estimate at the phase is therefore the largest of those at the phase and at ±20 ps, and the timing margin is the width of the run of phases whose estimate stays below 1e-12 (Q = 7.03), less the 40 ps of that window. The lane uses the worst settled skew of its own clock settle in place of the ±20 ps.

``timing_margin_ui`` is the smaller margin of the two routes, so the stretch row ``timing_margin_stretch`` is not met (0.104 UI at ss in the CI run of commit c11a7f0). It gates nothing. The long route's eye closes fast on its early side, where the margin to 45 mV is under 40 ps at tt and ss, and on its late side the thresholds trained at the phase fall outside the moving levels near +100 ps at tt, long before the eye itself closes (link model design notes, section 5). On the long route the phase at tt and ss is that of the largest eye (link model design notes, section 4), because both ends of the window stay above 75 mV there.

After training nothing tracks the supply, so the model bench prints how each training's margins hold when the supply moves from the corner's own to 1.14 V and to 1.26 V (``NAME_drift_low_early_ps``, ``NAME_drift_low_late_ps``, ``NAME_drift_high_early_ps`` and ``NAME_drift_high_late_ps``), and the smallest of them (``drift_margin_ps``). The sample moves against the data by ``phase_drift_ps_per_100mv`` for every 100 mV, −36.1, −34.9 and −26.8 ps at tt, ss and ff, and the window is held as it is at the corner's supply. In the CI run of commit c11a7f0 the least margin is the early one at 1.26 V at tt and ss (32.6 ps and 10.9 ps, both for the training from pad phase T/2 + T/128) and the late one at 1.14 V at ff (25.5 ps). These figures are the project's own and gate nothing until tracking is built (design review, case H2).

``doc/bathtub_tt.png`` shows the error-rate estimate against the sampling offset for both routes at tt, with the interpolator's jitter. It was made by ``make bathtub`` (``python3 -m indar.model_bench --corner tt --folder build/model/tt --bathtub doc/bathtub_tt.png``) at commit 621b3f0 (link model, clock receiver on its schematic), and reads a timing margin of 0.125 UI on the long route and 0.530 UI on the short route.

.. image:: bathtub_tt.png
   :width: 80 %

The model's block figures before the DAC's gate resistors are kept in the link model history notes.

4.3 Both routes
---------------

The lane runs each route on the same blocks, and the table gives both routes side by side at every corner. Every figure comes from the lane command on the netlist that signoff extracts from the drawn clock receiver, with every other leaf on its schematic. The long route at every corner and the short route at tt come from benches ``lane`` and ``lane_short`` in the CI run of commit c11a7f0, at the fixed pad phase on the codes that the logic trained (section 4.4). The short route is not run at ss and ff in CI. Its columns at ss and ff come from an earlier circuit, before the phase interpolator, with the bench clock placed at each corner's model phase: ``make -j 3 lane-short`` in the clone of the CI run of commit 5bc6605 after that run, which runs ``signoff sim signoff/indar.toml lane_short --corner C --out build/lane_short/C``. Their model figures took 1.00 ps of jitter, without the interpolator's. The transistor figures are measured over the lane's 64 compared symbols (128 bits). The timing margin and the error-rate estimate are figures of the link model at the route's trained phase and boost, with the noise and jitter sigma given in the table. In place of the ±20 ps of the model bench (section 4.2), the lane lets the even/odd skew lie anywhere within the worst settled skew of its own clock settle (the skew window in the table).

==============================================  ==========================  ==========================  ==========================  ==========================  ==========================  ==========================
Figure                                          long, tt                    long, ss                    long, ff                    short, tt                   short, ss (5bc6605)         short, ff (5bc6605)
==============================================  ==========================  ==========================  ==========================  ==========================  ==========================  ==========================
Boost (the register's reset setting)            6                           6                           6                           2                           2                           2
DAC codes, even phase, low, middle and high     −46, 0, 43                  −48, −1, 45                 −41, 0, 39                  −46, −1, 43                 −47, −1, 44                 −46, −1, 44
DAC codes, odd phase                            −47, 0, 43                  −48, 0, 45                  −41, 0, 39                  −46, −1, 43                 −47, −1, 44                 −46, −1, 44
Bit errors in bits compared                     0 in 128                    0 in 128                    0 in 128                    0 in 128                    0 in 128                    0 in 128
Checker errors, lock, words in lock of words    0, 1, 5 of 5                0, 1, 5 of 5                0, 1, 4 of 4                0, 1, 5 of 5                0, 1, 5 of 5                0, 1, 4 of 4
Smallest eye, transistors                       70.7 mV                     71.1 mV                     70.0 mV                     94.3 mV                     108.7 mV                    92.0 mV
Model's eye, same symbols and instants          67.4 mV                     67.1 mV                     70.2 mV                     94.7 mV                     108.4 mV                    90.5 mV
Model against transistors                       4.6 %                       5.6 %                       0.4 %                       0.4 %                       0.2 %                       1.6 %
Largest slicer distance                         4.08 mV                     5.26 mV                     3.13 mV                     2.37 mV                     5.11 mV                     2.28 mV
Sampling skew in the lane                       2.33 ps                     1.86 ps                     2.18 ps                     1.78 ps                     −1.58 ps                    −3.58 ps
Settled mean skew of the lane's clock settle    2.02 ps                     −0.16 ps                    2.22 ps                     1.86 ps                     −3.33 ps                    −2.47 ps
Lane skew less that mean                        0.32 ps                     2.02 ps                     −0.04 ps                    −0.08 ps                    1.75 ps                     −1.11 ps
Model's eye at the phase, at −20 ps and +20 ps  77.2, 88.8, 67.5 mV         73.9, 83.7, 65.6 mV         79.0, 80.1, 75.8 mV         104.5, 105.7, 103.4 mV      117.5, 116.8, 117.2 mV      100.7, 101.5, 100.6 mV
Model timing margin at an estimated 1e-12       0.742 UI                    0.265 UI                    0.763 UI                    0.571 UI                    0.490 UI                    0.671 UI
Error-rate estimate at the phase, log10         −217.2                      −164.2                      −563.3                      −1375.4                     −1316.3                     −1365.2
Noise and jitter sigma, skew window assumed     0.66 mV, 2.02 ps, ±2.66 ps  0.75 mV, 2.25 ps, ±2.61 ps  0.62 mV, 2.12 ps, ±2.44 ps  0.66 mV, 2.02 ps, ±2.39 ps  0.75 mV, 1.00 ps, ±5.05 ps  0.62 mV, 1.00 ps, ±4.07 ps
Energy per bit                                  2.46 pJ/bit                 2.11 pJ/bit                 2.96 pJ/bit                 2.46 pJ/bit                 1.82 pJ/bit                 2.57 pJ/bit
==============================================  ==========================  ==========================  ==========================  ==========================  ==========================  ==========================

Neither route made a bit error in any run, and the checker locked on the preamble and compared in lock every word that holds the compared symbols. At tt the short route's smallest eye is 23.7 mV above the long route's. The model reads within 5.6 % of the transistors on the long route, with its kickback term (section 4.2), and within 0.4 % on the short route at tt. At ss the long route lies above the 5 % aim of ``model_agreement``. With the lane's own skew window the model's timing margin is 0.27 to 0.76 UI on the long route and 0.57 UI on the short route at tt.

The largest slicer distance exceeds the 3 mV placement budget at every corner of the long route, most at ss (5.26 mV), and meets it on the short route at tt (2.37 mV). It does not come from the kickback. On the circuit before the interpolator the transistors' outer levels at ss lay 3.4 to 3.7 % inside the model's at the clock edge, while the inner levels agreed within 1.1 %, so training aimed the outer slicers 3 to 6 mV beyond the transistors' eye centres. The static large-signal curve, fitted on a settled staircase, does not hold the CTLE's response on the lane's symbols at ss (link model design notes, section 11).

In the CI run the lane's sampling skew lies within 2.4 ps of zero on both routes, and within 2.02 ps of the settled mean of the lane's own clock settle. The 2 ps that the duty-loop budget gives to main against replica and lane against clock bench (section 5.2) is met at tt and ff and exceeded by 0.02 ps at ss, where ``vctl`` still drifts by −2.28 mV over the compared symbols (section 4.1), so its gap is that of a loop still moving. Both clock spines are simulated as capacitance alone (design review, W1). The settle inside the lane steps at 20 ps against the 10 ps of bench ``clock`` (simulation cost notes), so its mean can differ from that bench's by a few tenths of a ps.

``doc/lane_eye_tt.png`` shows the differential slicer input of each route at tt around every slicer clock edge of the compared symbols, the long route on the left and the short route on the right, with the clock receiver extracted. It was drawn from the waveform tables of benches ``lane`` and ``lane_short`` at tt of the CI run of commit 5bc6605, before the interpolator, by ``python3 -m indar.lane --corner tt --eye-plot doc/lane_eye_tt.png --runs RUN_LONG RUN_SHORT``, the last step of ``make lane``, and has not been redrawn since.

.. image:: lane_eye_tt.png
   :width: 100 %

The lanes of the earlier circuits, before the DAC's gate resistors, the resized pump switches and the interpolator, are kept in the lane history notes.

4.4 Lanes at the fixed pad phase
--------------------------------

The lanes run with the bench clock at the fixed pad phase of section 4.1. The logic trains the interpolator's code and then the thresholds on the link model at the corner (section 6.7), and the transistor lane runs on those codes, with the clock receiver extracted and the other leaves on their schematics. The table gives the phase figures of benches ``lane`` and ``lane_short`` in the CI run of commit c11a7f0, whose eyes, skew and energy are given in section 4.3.

============================================================  ========  ========  ========  =========
Figure                                                        Long, tt  Long, ss  Long, ff  Short, tt
============================================================  ========  ========  ========  =========
Trained phase code                                            26        17        20        9
Codes in the trained run (``PHASE.width``)                    2         2         5         12
Cycles of the phase step                                      53,073    53,074    58,681    53,353
Model's instant t(c) less its optimum                         35.3 ps   42.8 ps   28.8 ps   84.9 ps
Measured sampling instant less t(c) (``lane_instant_error``)  3.08 ps   0.82 ps   4.29 ps   0.52 ps
``clkpi`` power                                               0.831 mW  0.724 mW  0.961 mW  0.833 mW
Settled ``vctl`` at the trained code                          0.515 V   0.332 V   0.641 V   0.514 V
============================================================  ========  ========  ========  =========

Every training ended ``ready`` with no flag set. The measured sampling instant lies within 4.3 ps of the model's t(c) on both routes, inside the 10 ps of ``lane_instant_error``. The long route is error-free on codes trained at the corner where the lane runs, but codes trained at −25 °C and held made 5 bit errors in 128 at 125 °C on the fast corner at 1.26 V (transistor lane, schematic, design review case H2), so until tracking is built the slice must be trained again after the die temperature moves, by a ``BOOST`` write, which retrains the phase and the thresholds (section 6.3). On the long route the trained instant lies 29 to 43 ps after the model's optimum.

On the model, bench ``model`` of the same CI run trained eight times at each corner with no phase flag and kept every trained instant at least 35.6 ps inside the window at 1e-12 (section 4.2). ``make phase-rule-sweep`` runs the phase rule's Python functions, which the logic bench holds equal to the RTL, on each corner's case file over 256 pad phases, 32 starting codes and slicer offsets of 0, +50 mV and −50 mV. On case files of the present circuits without the interpolator's jitter in the window (written at commit f5310a9, rule of commit 0d08a45) no training of 8,192 for each route and offset ended less than 20 ps inside the window, and the worst margin on the long route was 44.3 ps at tt, 33.1 ps at ss and 46.4 ps at ff (sampling phase notes, section 13.4). The interpolator's jitter takes about 6 to 7 ps off the window's early edge and 3 ps off its late edge.

5. Block results
================

The block benches run at every corner. In the CI run of commit c11a7f0, from which the block tables come unless a table names another run, the benches of the clock receiver (``clock``, ``ramp`` and ``clock_mismatch``) and of the interpolator (``clkpi``) simulate the netlist extracted from the drawn clock receiver (section 5.5), and the CTLE, slicer and DAC benches run on the schematic.

5.1 CTLE
--------

The CTLE is measured from the differential pad input through the termination into its estimated slicer load. Its tails are 23 fingers and its reference resistor 12 kΩ, set for the level mismatch at slow and cold (section 5.4). The table gives bench ``ctle`` (``python3 -m indar.ctle_bench``) in the CI run of commit c11a7f0, on the schematic.

===================================  ==============  =======  =======  =======
Figure                               Limit           tt       ss       ff
===================================  ==============  =======  =======  =======
Peaking at 640 MHz, boost 0          ≤ 1 dB at ss    0.51 dB  0.74 dB  0.33 dB
Peaking at 640 MHz, boost 7          ≥ 6 dB at ss    8.57 dB  9.16 dB  7.59 dB
RLM, short route, boost 0            ≥ 0.90          0.987    0.960    0.979
Output common mode                   0.75 to 0.90 V  0.862 V  0.818 V  0.883 V
``vcm`` less the output common mode  within 10 mV    −0.5 mV  −2.7 mV  3.0 mV
Power                                                2.43 mW  1.98 mW  3.16 mW
===================================  ==============  =======  =======  =======

5.2 Clock receiver
------------------

The clock receiver is measured on the netlist extracted from its drawn block (section 5.5), with its real load (three slicers and the divider on each phase, with the lane's wire estimates for the spines of the main outputs). Benches ``clock``, ``ramp`` and ``clock_mismatch`` drive it straight from the clock pads' termination, without the interpolator, and the figures of this section are of that drive. In the slice ``clkpi`` always drives it, and behind the interpolator the loop-off skew and the settling time differ from these figures. In the clock benches the three slicers of a phase share their inputs and decision, so they are one instance with every device multiplied by three. The receiver's charge pump steers two 10 µA sources either to ``vctl`` or to ``vdump``, which a follower holds at ``vctl``. A replica pump branch, with every switch in it closed, is held at ``vctl`` by an amplifier that drives the gate of both the replica and the main up source, so up equals down at whatever ``vctl`` the loop settles to. The down sources mirror the 10 µA reference diode, and an output mux sends the pumped current to ``vdump`` while ``en`` is low. The up steering switches and the replica's up switch are 2 µm by 0.26 µm, because the mismatch of smaller up switches stepped their source node between the two steering states once a cycle (clock receiver notes, section "Up steering switches stepping the source node"). The down steering switches and the replica's down switch are 0.7 µm by 0.26 µm and the mirror of the ``vdump`` follower 8 µm by 2 µm, which narrowed the spread of the settled skew over the mismatch samples (clock receiver notes, section "Yield line lost on the draw after the interpolator's bias output").

The splitters and drivers of the main and replica outputs are sized alike, device for device, so that the clock at the slicer pins rises within the 80 ps of the architecture's level table at every corner. The drivers are 6 µm NMOS and 12 µm PMOS, and the splitter inverter PMOS is 11 µm (clock receiver notes, section "Clock edge at the slicers and random main to replica skew"). The lane's clock rise at the slicers is given in section 4.1.

The clock bench measures both pump currents by DC sweeps of ``vctl`` from 0.3 V to 0.75 V, one in each steering state with the bench clock held static. The table gives them at the settled ``vctl`` from bench ``clock`` in the CI run of commit c11a7f0 (extracted).

======  ================  =========  =========  ================================  ===============================
Corner  Settled ``vctl``  Up         Down       Mismatch at the settled ``vctl``  Worst mismatch, 0.3 V to 0.75 V
======  ================  =========  =========  ================================  ===============================
tt      0.519 V           10.787 µA  10.777 µA  0.089 %                           0.112 %
ss      0.359 V           9.647 µA   9.638 µA   0.089 %                           0.331 %
ff      0.650 V           12.175 µA  12.161 µA  0.115 %                           0.248 %
======  ================  =========  =========  ================================  ===============================

The loop figures are listed in the table, from the CI run of commit c11a7f0 (extracted). The settled figures come from the 140 ns settle of bench ``clock``, the loop-off skew, time constant and gain from the same bench's 150 ns reference runs at a 10 ps step, and the ramp figures from bench ``ramp`` with the ramp starting at 100 ns. The time constant is fitted from the largest error after enable to the first cycle within the band plus the settled ripple, and the fit fails on fewer than 8 points, a growing error or a residual above 0.1.

==============================================================================  =========================  =============  ==============  =============
Figure                                                                          Limit                      tt             ss              ff
==============================================================================  =========================  =============  ==============  =============
Settled even/odd skew, worst of 30 cycles                                       ≤ 20 ps (stretch ≤ 10 ps)  4.35 ps        4.77 ps         4.35 ps
Settled mean skew                                                                                          2.94 ps        −2.04 ps        2.85 ps
Loop-off skew                                                                   printed                    49.7 ps        −27.5 ps        79.5 ps
Settling to within 5 ps                                                         ≤ 300 ns                   57.9 ns        69.0 ns         64.0 ns
Settle margin, settling to the start of the settled window (``settle_margin``)  ≥ 0 ns                     23.4 ns        12.5 ns         17.2 ns
Pump mismatch at the settled ``vctl`` (``pump_mismatch``)                       ≤ 1 %                      0.089 %        0.089 %         0.115 %
Loop time constant (``loop_time_constant``)                                     ≤ 60 ns                    29.3 ns        41.6 ns         24.2 ns
Time-constant fit residual                                                      ≤ 0.1                      0.045          0.014           0.055
Control gain k (``loop_gain``)                                                  ≥ 0.6 ps/mV                1.12 ps/mV     0.88 ps/mV      1.10 ps/mV
Ripple on ``vctl``                                                                                         12.9 mV        19.0 mV         15.9 mV
Path delay, bench clock to ``clk`` at the slicers                                                          894 ps         1096 ps         754 ps
Power                                                                                                      1.32 mW        1.17 mW         1.50 mW
Largest skew in a 1.14 V to 1.26 V ramp over 1 µs                               ≤ 25 ps                    5.69 ps        8.79 ps         5.00 ps
Loop-off skew at 1.14 V and 1.26 V                                              change ≤ 80 ps             16.6, 68.0 ps  −28.6, 59.7 ps  49.8, 78.6 ps
==============================================================================  =========================  =============  ==============  =============

The bench clock must run without a break while ``en`` is high. If it stops, the pump steers one way and ``vctl`` runs to a rail, and when the clock returns the loop does not recover by itself, nor after ``en`` is taken low for one ``clk320`` cycle, the shortest low that a reset of the logic gives. Near ``vdd`` the starved stage's ``vctl`` device has no overdrive and the balance amplifier cannot follow ``vctl``, and one cycle low discharges ``vctl`` but not the amplifier's zero capacitor ``xcz``, which pulls ``vctl`` back through its 62 kΩ resistor. A stopped clock lies outside the requirements, and no bench of the project runs one.

The settled skew of the drawn block's own configuration is given in section 5.5. A comparison of the drawn block with its schematic, on an earlier circuit, is kept in the clock receiver history notes.

The architecture's yield line asks that the settled mean skew of the mismatch samples (``skew_final_ps``) meet \|mean\| + 3σ ≤ 20 ps at tt and at ss. Row ``skew_mismatch_yield`` judges mean − 3σ and mean + 3σ against −20 ps and 20 ps over the ten fixed-seed samples of bench ``clock_mismatch`` (160 ns settle), and the stretch row ``skew_mismatch_sigma`` prints the sigma against the 1.5 ps line for random main-to-replica skew. signoff's sigma takes the sample count less one. The ss run is made outside CI with ``make mismatch-ss``, which calls ``signoff sim signoff/indar.toml clock_mismatch --corner ss --samples 10 -j 2 --out build/mismatch_ss`` and prints ``build/mismatch_ss/spec/table.md``. The table gives ``clock_mismatch`` at tt in the CI run of commit c11a7f0, and the same bench at ss from ``signoff sim signoff/indar.toml clock_mismatch --corner ss --samples 10 -j 3 --out build/mm_ss_2`` at commit 12a1ada (clock receiver notes, section "Yield line lost on the draw after the interpolator's bias output"), both extracted. The block's netlist and layout have changed only in their comments since commit 12a1ada, and the CI run at tt reads the same figures as that commit's ten samples at tt, so both rows hold the same draw of the present circuit.

======  ========  =======  =============  ===================  ====================
Corner  Mean      Sigma    \|mean\| + 3σ  Worst settled skew   Least settle margin
======  ========  =======  =============  ===================  ====================
tt      0.69 ps   4.88 ps  15.33 ps       11.38 ps, sample 10  25.0 ns, sample 3
ss      −0.56 ps  5.14 ps  15.99 ps       11.24 ps, sample 8   10.9 ns
======  ========  =======  =============  ===================  ====================

Every sample meets the 20 ps of ``skew_mismatch`` and settles before its window, and the yield line is met at tt and at ss. The sigma is more than three times the 1.5 ps line for random main-to-replica skew. Scratch runs that kept the kit's mismatch on one group of devices at a time put the largest shares in the pump's down sources ``xcpd2`` and ``xrpd2`` (3.6 ps) and give about 1.7 ps to the copied splitters, drivers and load together. A second draw of twenty samples at each corner (``--samples 20 --seed 2``, commit 401bf5e) gave a sigma of 4.83 ps at tt and 5.24 ps at ss and \|mean\| + 3σ of 15.81 ps and 17.09 ps. The attempts on the pump and the outputs are recorded in the clock receiver notes, and the earlier sample sets with their figures are kept in the clock receiver history notes.

The architecture budgets the duty loop line by line. The table compares each line with its figure on the present circuit, extracted. The lane's measured gap to its own clock settle takes the place of the 2 ps line for main to replica and lane against clock bench.

======================================================================  ============  ======================================================================================================================  ===============
Budget line                                                             Budget        Figure                                                                                                                  Status
======================================================================  ============  ======================================================================================================================  ===============
Pump mismatch, 0.3 V to 0.75 V, every corner and mismatch sample        1 % (3.9 ps)  0.331 % at ss over the range (CI c11a7f0); the mismatch samples' pumps are not swept                                       met at corners
Lane skew against its own clock settle                                  measured gap  2.02 ps at ss on the long route, 0.32 ps or less elsewhere (section 4.3)                                                measured
Main to replica, random, 1 sigma                                        1.5 ps        4.88 ps at tt and 5.14 ps at ss (settled mean of the ten samples), about 1.7 ps of it from the copied outputs            missed
Settled skew over the mismatch samples, \|mean\| + 3σ, at tt and at ss  20 ps         15.33 ps at tt, 15.99 ps at ss                                                                                          met
Loop-off skew that the control range must cover                         ±120 ps       −28.6 to 79.5 ps over the corners and the supply ends (CI c11a7f0)                                                      met
Control gain k                                                          ≥ 0.6 ps/mV   0.88 ps/mV at ss (CI c11a7f0)                                                                                           met
Loop time constant                                                      ≤ 60 ns       41.6 ns at ss (CI c11a7f0)                                                                                              met
Change of loop-off skew from 1.14 V to 1.26 V                           ≤ 80 ps       51.4, 88.4 and 28.8 ps at tt, ss and ff (CI c11a7f0)                                                                    missed at ss
======================================================================  ============  ======================================================================================================================  ===============

Two lines are missed. The loop-off skew moves by 88.4 ps across the supply ramp at ss, above the 80 ps line, and nearly all of it is the front end's output duty (82.6 ps on the circuit of the clock receiver supply notes). The lag that the line bounds is τ times the rate, 41.6 ns × 88.4 ps/µs = 3.7 ps, within its 5 ps, and the ramp row reads 8.79 ps against 25 ps. Three attempts are recorded in the clock receiver supply notes. The settled mean of the mismatch samples spreads more than three times as widely as the 1.5 ps budgeted for random main-to-replica skew, and halving the down sources' share needs four times their area, for which the pump's down row has no room (clock receiver notes, section "What is left"). The pump's up-to-down mismatch has not been swept on the mismatch samples of the present circuit. The ``clk`` to ``clkb`` path difference (2 ps) is not measured on its own and is contained in the settled skew.

5.3 Slicer and demultiplexer
----------------------------

The demultiplexers capture the even decisions on both edges of ``div_e`` and the odd ones on both edges of ``div_o``, which lags ``div_e`` by T/2 whatever the divider's start state. ``clk320`` falls 371 ps (ff) to 713 ps (ss) after ``div_o`` falls, which is after the odd ``q1`` capture and before the next even capture, so every launch holds even ``q0``, odd ``q0``, even ``q1`` and odd ``q1`` in time order, with ``q0`` the older symbol (development deck ``benches/demux_timing.sp``, both start states). The lane compares its bits in that order. At ss a slicer resolves 5 mV in 355 ps (development deck ``benches/slicer_timing.sp``), inside the 400 ps that the demultiplexer timing assumes.

Each slicer's threshold pair is wired crosswise and sized like its data pair, so its trip point equals the DAC's differential output where both pairs see the same source impedance and kickback. The data gates share the CTLE's 367 Ω loads with the two other slicers that fire on the same edge, while each DAC output holds 0.38 pF of drains behind 3.9 kΩ. Each DAC therefore drives its threshold gates through a 200 Ω ``rppd`` a side (``xgate_p``, ``xgate_n``), which lets them fall with the data gates during integration. The resistors carry no DC current, so the DAC's transfer, common mode, power and settling are those of its outputs. The table gives the DAC at the locked corners from development deck ``benches/slicer_timing.sp`` (``python3 -m indar.crossed --corner tt --corner ss --corner ff --bench slicer_timing``, circuit of commit 6e92b9b, schematic, 5.7 CPU-minutes) and the in-situ threshold range at the clock edge from bench ``model`` in the CI run of commit c11a7f0 (section 4.2).

==============================================================  =======================  ===============  ===============  ===============
Figure                                                          Limit                    tt               ss               ff
==============================================================  =======================  ===============  ===============  ===============
DAC's own LSB                                                   1.97 to 3.0 mV           2.46 mV          2.69 mV          2.26 mV
DAC's own range                                                 ±250 mV or more          ±313.7 mV        ±343.1 mV        ±287.8 mV
DAC smallest step                                               ≥ 0 LSB                  0.74 LSB         0.76 LSB         0.73 LSB
Settling after a code change from −128 to +127, to half an LSB  ≤ 100 ns                 9.8 ns           11.2 ns          8.7 ns
Output common mode against ``vcm``                                                       0.21 mV          1.42 mV          2.11 mV
Power of one DAC, reference branch excluded                     six within 0.7 mW at tt  104.4 µW         96.6 µW          113.7 µW
Threshold range in situ, at the clock edge                                               −357 to +359 mV  −386 to +389 mV  −346 to +346 mV
==============================================================  =======================  ===============  ===============  ===============

One aperture delay after the edge the in-situ threshold step (section 4.2) is 0.99, 1.02 and 1.00 times the DAC's own output step at tt, ss and ff, within the ramp's resolution. The step at the edge is larger, because it also holds the pull of the data inputs by the other slicers (section 4.2). The aperture delay and integration time are read with a 3.9 kΩ and 200 fF stand-in for each DAC output. With the DAC's 0.38 pF and the 200 Ω gate resistor in its place the aperture delay at tt moved from 28.23 to 28.25 ps and the integration time from 75.2 to 75.9 ps, so the stand-in was kept.

The slicer and its DAC are measured over 30 fixed-seed mismatch samples at typical (deck ``offset``). In the CI run of commit c11a7f0 (schematic) the offset was 0.12 to 52.0 mV before trim and 0.23 to 7.11 mV after trim. This meets the 12 mV row but not the 4 mV design target of the eye budget. The worst sample, 14, trims at the DAC's major carry, where its DAC steps by 12.2 mV from code −1 to code 0 against about 2.5 mV elsewhere. The kit draws the width of a device once for all of its ``m``, so the 128-unit sign cell and the 64-unit cell carry the width error of a single unit, and a step of several LSB at the major carry is possible in simulation (slicer and threshold DAC design notes, section "Trimmed offset at the DAC's major carry"). The figures before the gate resistors are kept in the slicer history notes.

5.4 Crossed corners
-------------------

The locked corners pair slow transistors with low supply, high temperature and worst-case passives, and fast transistors with the opposite. The specification's ranges also allow the crossings that the table lists, at which the shortest bench of every block runs once, outside CI.

===========  ====  =====================  ======  ===========
Crossing     MOS   Resistors, capacitors  Supply  Temperature
===========  ====  =====================  ======  ===========
``ss_cold``  slow  typical                1.14 V  −25 °C
``ff_hot``   fast  typical                1.14 V  125 °C
``ss_bcs``   slow  best case              1.14 V  125 °C
``ff_wcs``   fast  worst case             1.26 V  −25 °C
===========  ====  =====================  ======  ===========

``make crossed`` runs ``python3 -m indar.crossed --folder build/crossed --jobs 2`` after ``make channels``, writes ``build/crossed/table.md`` and exits with an error when any row misses or fails. The benches are ``ctle``, ``benches/slicer_timing.sp``, ``benches/demux_timing.sp`` (both divider start states), ``benches/offset.sp`` (seeds 1, 2 and 3), the clock settle closed at 12 ns and run to 360 ns, and the interpolator's sweep over every code (section 5.6). Each figure is judged against the specification's row where a block bench prints it, or else against the architecture's budget. The run at revision 3141cc7 took 35.2 CPU-minutes on one core (``make crossed JOBS=1``).

The table gives the run at revision cc7db53 on the schematic, before the interpolator, whose crossed figures are given in section 5.6. Offset rows are the worst of the three seeds, and demultiplexer rows the worse of the two start states. The ``ss_cold`` demultiplexer rows come from the rerun on the deck with ``.options itl1=1000 itl6=200`` (``python3 -m indar.crossed --corner ss_cold --bench demux_timing``), which its operating point at ``ss_cold`` needs, and the clock rows from a rerun of the clock bench alone on the schematic of the clock receiver with the balanced pump and the resized drivers (``python3 -m indar.crossed --bench clock``, circuit of commit e775ec0, 10.8 CPU-minutes). The earlier runs are given in the crossed corners notes, sections 4.4 and 4.5.

==========================================  ===============  ===============  ===============  ===============  ===============
Figure                                      Limit            ``ss_cold``      ``ff_hot``       ``ss_bcs``       ``ff_wcs``
==========================================  ===============  ===============  ===============  ===============  ===============
CTLE RLM, short route, boost 0              ≥ 0.90           0.908            0.985            0.965            0.981
CTLE peaking, boost 0                       ≤ 1 dB           0.62 dB          0.45 dB          0.49 dB          0.51 dB
CTLE peaking, boost 7                       ≥ 6 dB           8.63 dB          8.48 dB          7.46 dB          9.46 dB
CTLE output common mode                     0.75 to 0.90 V   0.890 V          0.743 V (miss)   0.838 V          0.862 V
DAC LSB                                     1.97 to 3 mV     2.34 mV          2.54 mV          2.23 mV          2.73 mV
DAC range                                   ±250 mV or more  ±298.8 mV        ±323.9 mV        ±283.7 mV        ±348.1 mV
DAC smallest step                           ≥ 0 LSB          0.72 LSB         0.76 LSB         0.76 LSB         0.73 LSB
DAC settling                                ≤ 100 ns         9.8 ns           9.9 ns           9.3 ns           10.6 ns
Slicer delay, 5 mV                          ≤ 400 ps         494 ps (miss)    233 ps           355 ps           173 ps
Slicer hysteresis                           ≤ 3 mV           5.3 mV (miss)    0.01 mV          0.51 mV          0.14 mV
t_div, smallest and largest                 100 to 400 ps    260.8, 314.4 ps  172.3, 195.0 ps  265.6, 310.0 ps  137.2, 160.2 ps
Demultiplexer setup to the decision window  ≥ 480 ps         642.1 ps         553.5 ps         646.9 ps         518.5 ps
Demultiplexer hold to the decision window   ≥ 480 ps         566.8 ps         686.3 ps         571.2 ps         721.0 ps
Demultiplexer order errors                  = 0              0                0                0                0
Slicer offset, untrimmed                    printed          31.1 mV          34.5 mV          33.8 mV          28.5 mV
Slicer offset, trimmed                      ≤ 12 mV          1.86 mV          0.80 mV          1.35 mV          1.04 mV
Clock settled skew                          ≤ 20 ps          2.88 ps          7.91 ps          5.22 ps          4.17 ps
Clock settling                              ≤ 300 ns         41 ns            92 ns            72 ns            73 ns
Clock loop-off skew                         printed          45.0 ps          96.0 ps          −13.0 ps         88.0 ps
Clock settled ``vctl``                      printed          0.415 V          0.584 V          0.366 V          0.655 V
==========================================  ===============  ===============  ===============  ===============  ===============

Three rows stand as misses, each after three or more recorded attempts (crossed corners notes, sections 4.2 and 4.3). The CTLE's output common mode at ``ff_hot`` is 0.743 V against the 0.75 V lower end of its window, because its spread over the seven corners (0.124 V to 0.164 V in every sizing tried) nearly fills the 0.15 V window, and holding all of them needs a common-mode loop on the loads. At ``ss_cold`` the slicer resolves 5 mV in 494 ps against 400 ps and shows 5.3 mV of hysteresis against 3 mV. With the smallest t_div there (261 ps) the demultiplexer still captures 548 ps after the decision is valid, above the 480 ps of the timing budget. The CTLE's level mismatch at ``ss_cold``, which set its present tails and reference resistor, is described in the CTLE notes on level mismatch at slow and cold.

In the run at revision 3141cc7 every ``demux_timing`` row failed at ``ff_wcs``, because the deck's transient operating point for divider start state 0 does not converge there with the ``itl1=1000 itl6=200`` options that ``ss_cold`` needs. The same deck without those options held every row at ``ff_wcs`` (t_div 137.2 to 160.2 ps, setup 518.5 ps, hold 721.1 ps, schematic, revision 3141cc7), so ``clkdiv`` and ``demux`` work at both crossings, and the failure stands in ``signoff/pending`` (``crossed_demux_timing``) until one set of options converges at every crossing (crossed corners notes, section 4.6). Every other row of that run ended as in the table, met or missed, with trimmed offsets within 1.8 mV and a settled clock skew of 0.9 to 6.2 ps.

5.5 Clock receiver layout
-------------------------

The clock receiver, its replica outputs and the charge pump are drawn as one block by ``layout/clkrx.py``, a KLayout script on ``klayout.db`` that places the kit's PCells (``nmos``, ``pmos``, ``rppd``, ``cmim`` and ``via_stack``) at coordinates written in the script. ``make layout`` writes ``build/gds/clkrx.gds``. The block measures 99.7 µm by 90 µm (8973 µm², figure ``clkrx.area_um2``) and is divided into three regions and a bus channel, as the table lists.

=======  =============================  ==================================================================================================================================================
Region   Span                           Contents
=======  =============================  ==================================================================================================================================================
Front    x 0 to 50 µm, y 50 to 90 µm    bias and reset level, input pair and loads, tail array, restoring inverter, the two starved stages, the buffer that drives ``d``
Outputs  x 50 to 100 µm, y 50 to 90 µm  main and replica splitters and drivers side by side, the replica's 100 µm spines and dummy loads, ``clk`` and ``clkb`` on the top edge
Channel  y 40 to 50 µm                  Metal4 buses ``vss``, ``vctl``, ``nbias``, ``vrst``, ``vdd``, ``clkb_r`` and ``clk_r``
Pump     x 0 to 100 µm, y 0 to 40 µm    reference mirrors and sources, steering switches, output mux, replica pump, balance amplifier, ``vdump`` follower, MIM capacitors over the devices
=======  =============================  ==================================================================================================================================================

The placement follows the matching on which the loop relies:

- The input pair is an A B B A row with a dummy at each end, and the two loads sit side by side between dummies. ``ck_p`` and ``ck_n`` run on equal Metal2 tracks, each beside the track of its own drain.
- The main and replica outputs are one block drawn twice, 24 µm apart in the same orientation, and each of their rows carries a dummy at both ends. ``d`` forks into two equal branches (1.22 fF to each ``xa`` net, extracted).
- The up source and its replica form a common-centroid row (replica, source, source, replica) beside the A B B A row of the reference mirror. The down reference diode, the down source and the replica's down source form a second common-centroid row (dummy, reference, replica, source, source, replica, reference, dummy).
- The source units of each row are paired in the middle of their common-centroid rows, with the steering switches directly above them, so the source nodes ``cu`` (1.97 fF of wire) and ``cd`` (1.0 fF) stay short. Their wiring charge lands on ``vctl`` at each steering transition (clock receiver layout notes, section 2).
- The loop capacitor is placed at the left of the pump beside ``vctl``, 60 µm from the clock buses. The clock buses run only over the risers that use them (x 56 to 84 µm), and the ``vdd`` bus lies between them and the quiet buses.
- Each output block has 2 µm Metal4 straps for ``vss`` and ``vdd`` at the same places in main and replica, joined to 1.6 µm Metal2 rails through several cuts. The supply buses are 2 µm (``vss``) and 1.6 µm (``vdd``) wide for the block's average current of 1.1 mA.

Some devices were folded to draw them, main and replica alike, and ``circuits/clkrx.sp`` carries the same fingers: the splitters' ``xsap`` (4 fingers), ``xsbp`` (3) and ``xsbn`` (2), the mux devices ``xmon`` and ``xmop`` (4), the follower pair (2) and the replica's up switch ``xrsu`` (2, beside the ``ru`` column). The 120 µm resistor of the balance amplifier is two 60 µm segments.

The replica's spines are drawn wire (100 µm of Metal3 a phase, 0.9 µm wide, folded), about 10 Ω as drawn, but extraction gives them their capacitance only. The clock decks and ``circuits/lane.sp`` therefore give the spines of the main outputs their 16 fF estimate and no resistance, so both spines are simulated alike, as wire capacitance. With the replica's load and spine the extracted ``clk_r`` and ``clkb_r`` carry 26.4 fF and 24.4 fF of wire, while the main phases are simulated with about 20 fF (4.3 fF of drawn riser and the 16 fF estimate). The replica's dummy load has the gate area of the lane's clock pins on each phase (three slicer pins and the divider's), drawn as one NMOS of 37.6 µm in 8 fingers and one PMOS of 10.5 µm in 3 fingers, because signoff simulates the extracted block finger by finger. The block that signoff extracted in the CI run of commit c11a7f0 has 219 MOS fingers. The effect of the spines' resistance and of the earlier dummy load is given in the clock receiver layout notes, section 4.

``doc/clkrx_layout.png`` shows the block with the front at the upper left, the two output blocks and the folded replica spines at the upper right, the bus channel across the middle and the pump below it. It was written by ``make layout-plot``, which runs ``layout/plot.py`` in KLayout after ``make layout``, on the layout of commit af7488e.

.. image:: clkrx_layout.png
   :width: 80 %

``signoff run signoff/clkrx.toml`` signs off the drawn block alone. It runs DRC, LVS against ``circuits/clkrx.sp``, extraction of the wiring capacitance (wire resistance is not extracted) and row ``clkrx_skew_settled``, which is the worst settled skew of the clock bench's settle run on the extracted block, with the termination, bias, slicers and divider from their schematics as the bench's fixture. The planted fault ``tests/faults/missing_contact.patch`` removes the contact from the drain of ``xcsu1`` to its ``vpump`` column and must fail LVS, and ``tests/faults/pump_swapped.patch`` (section 8) exchanges the pump's up and down steering and must fail ``clkrx_skew_settled``. The settle decks hold each phase's three slicers as one instance with ``m=3``. The table gives the configuration in the CI run of commit c11a7f0, which ended SIGNOFF PASS.

===================================================  ============================  ===================================================================================
Check                                                Limit                         Result
===================================================  ============================  ===================================================================================
DRC                                                  no violation                  no violation
LVS against ``circuits/clkrx.sp``                    match                         91 devices and 9 ports match
Extraction (``clkrx.wiring_fF``)                     printed                       456.5 fF of wiring capacitance
Area (``clkrx.area_um2``)                            printed                       8973 µm²
``clkrx_skew_settled``, extracted, at tt, ss and ff  ≤ 20 ps                       2.48, 2.45 and 2.91 ps
Planted fault ``missing_contact.patch``              fails LVS                     caught, 44 nets in the layout against 43 in the schematic, with ``vpump`` unmatched
Planted fault ``pump_swapped.patch``                 fails ``clkrx_skew_settled``  caught, 250.7, 188.1 and 281.9 ps at tt, ss and ff
===================================================  ============================  ===================================================================================

The DRC run does not include the density rules, which signoff runs only on cells marked for them, or the antenna rules, which it does not run, and the configuration runs no mismatch samples. In ``signoff/indar.toml`` the cell ``clkrx`` carries its layout, so every bench with ``clkrx`` in its cell list (``clock``, ``ramp``, ``clock_mismatch``, ``model``, ``lane`` and ``lane_short``) simulates the netlist that signoff extracts from the drawn block, with wiring capacitance only. The failures met while drawing, each with its cause and fix, are listed in the clock receiver layout notes, section 3, and the figures of earlier layouts are kept in the clock receiver history notes.

5.6 Phase interpolator
----------------------

``clkpi`` takes the bench clock from the clock pads' termination and drives ``clkrx`` in its place. Two clocks in quadrature come from one RC pole on the pads: I is a low pass (2.5 kΩ ``rppd`` into 100 fF) and Q a high pass of the same R and C, taken from the opposite pad so that it lags I. Both paths share the pole, so they stay 90° apart at every corner, and the RC spread moves only their amplitude ratio. A linear NMOS gain stage on each (40 µA, 10 kΩ loads) restores the amplitude without limiting it, so the summing node sees near-sinusoidal edges.

The interpolator is four NMOS pairs (I, −I, Q, −Q) into 1.6 kΩ loads. Fifteen thermometer units of 33 µA and one half unit on each side feed the I and Q tails. Each unit enters a switch tree at its own node, and every node is switched by one pin of the Gray-coded ``phase0`` to ``phase3`` and its inverse, so the tree itself is the decoder and needs no gates beyond six inverters. A pin that toggles at a step carries only the unit that moves, so one code step moves exactly one unit. ``phase4`` and ``phase5`` set the signs of I and Q. The half units place every code half a step off the axes, so a change of quadrant is the sign change of a half unit, a step like any other, and nothing carries weight while its sign changes. The output is DC-coupled, and a common-mode loop (a five-transistor amplifier and two PMOS that add current to the loads) holds it at the pads' common mode, because ``clkrx`` moves its edges by about 1 ps for each mV of input common mode. The block has 107 devices: 85 MOS (75 NMOS and 10 PMOS), 15 ``rppd`` and 7 ``cap_cmim``. It takes its bias from the 20 µA mirror output ``nb_pi`` of ``bias``.

Bench ``clkpi`` (``python3 -m indar.clkpi_bench``) drives the block from the pads through ``rxterm`` into ``clkrx``, extracted, with its loop held off and its spines as the only load. It steps the code from 0 to 63 and back to 0, three periods a code (five after the steps to 16, to 48 and from 63 to 0), and reads φ(c) from the last rising edge of ``clkb`` in each segment, because the loop does not move that edge. Each supply end runs 16 periods of its own. The jitter is the rms differential noise at the ``clkrx`` input from ``.noise`` (1 MHz to 20 GHz) at the input's crossing, the larger of codes 0 and 8, over the slowest output slope of the sweep. The table gives bench ``clkpi`` in the CI run of commit c11a7f0, transistor figures with the clock receiver extracted by Magic. Rows ``pi_step_max``, ``pi_step_min`` and ``pi_extra_crossings`` are locked, and the others are the project's own rows from the architecture's budget.

=====================================================  =======================  =================  =================  =================  ================================================
Figure                                                 Limit                    tt                 ss                 ff                 Row
=====================================================  =======================  =================  =================  =================  ================================================
Largest step between adjacent codes, 63 to 0 included  ≤ 48.8 ps (aim 36.6 ps)  34.3 ps            43.9 ps            35.1 ps            ``pi_step_max``, ``pi_step_max_tt``
Smallest step, 63 to 0 included                        ≥ 1 ps                   17.1 ps            14.8 ps            15.6 ps            ``pi_step_min``
Step from 63 to 0                                                               32.8 ps            43.9 ps            34.2 ps
Extra and missing crossings of ``clk``                 0 and 0                  0, 0               0, 0               0, 0               ``pi_extra_crossings``, ``pi_missing_crossings``
Duty error at the ``clkrx`` input                      within ±20 ps            −8.8 to 3.6 ps     −6.6 to 4.7 ps     −15.5 to −0.5 ps   ``pi_duty_error``
Change of the duty error from 1.14 V to 1.26 V         ≤ 5 ps                   2.8 ps             4.4 ps             4.0 ps             ``pi_duty_supply``
Phase change from 1.14 V to 1.26 V, ``clkrx`` input    ≤ 20 ps                  5.2 ps             7.6 ps             2.8 ps             ``pi_supply_phase``
Phase change from 1.14 V to 1.26 V, ``clkb``           printed                  71.5 ps            76.7 ps            60.8 ps
Swing at the ``clkrx`` input                           ≥ 0.4 Vppd               0.78 to 0.93 Vppd  0.67 to 0.80 Vppd  0.74 to 0.97 Vppd  ``pi_swing``
Common mode at the ``clkrx`` input                                              0.799 to 0.807 V   0.796 to 0.806 V   0.795 to 0.822 V
Settling after a step, to within 2 ps                  ≤ 20 ns                  4.6 ns             5.6 ns             5.3 ns             ``pi_settling``
Noise at the ``clkrx`` input                                                    2.23 mV rms        2.33 mV rms        2.12 mV rms
Random jitter added                                    ≤ 0.5 ps rms             1.80 ps rms        2.03 ps rms        1.94 ps rms        ``pi_jitter``, missed
Power                                                  ≤ 1.0 mW at tt           0.85 mW            0.75 mW            0.99 mW            ``pi_power``
=====================================================  =======================  =================  =================  =================  ================================================

Every step lies within the 48.8 ps of two nominal steps, and at ss the largest step (43.9 ps) lies above the 36.6 ps design target. Every code gives one rising and one falling crossing of ``clk`` in each period. The duty error, swing and common mode are taken over every code, and the figures over the supply are the worst of codes 0, 16, 32 and 48. The phase change over the supply is judged at the ``clkrx`` input, where it belongs to the interpolator. At ``clkb`` it also holds the receiver's own loop-off movement over the supply, which the clock benches already hold.

The random jitter misses its 0.5 ps line at every corner, and the row stands in ``signoff/pending`` (``indar:spec:pi_jitter``). The link model carries it in its jitter term (section 4.2). At the crossing of code 0 the noise comes mostly from the interpolator pairs and their loads, then from the common-mode PMOS and the gain stages. The line needs about four times less noise power at the same slope, which the 1.0 mW budget does not leave. The table lists the three attempts at tt. The first ran the bench's functions from ``python3`` on the schematic of ``clkrx`` at codes 0, 4, 8, 12, 15 and 16, and the others are the bench's own figures on the extracted ``clkrx``, the second on a working state between commits c737801 and bde792b that was not committed and the third on commit bde792b.

================================================================================  ===============  ==================  =============
Attempt                                                                           Noise            Slope               Jitter
================================================================================  ===============  ==================  =============
AC-coupled output, 150 fF shunts on both outputs to narrow the noise band         0.97 to 1.04 mV  0.62 to 1.15 mV/ps  0.9 to 1.7 ps
DC-coupled output with the common-mode loop and 1.8 kΩ loads, for a larger swing  1.72 mV          0.94 mV/ps          1.83 ps
gain-stage loads of 10 kΩ, for a larger drive into the interpolator (kept)        2.23 mV          1.23 mV/ps          1.80 ps
================================================================================  ===============  ==================  =============

Noise and jitter are rms figures. On the first, AC-coupled design a quadrature network with four times the capacitance and gain stages with twice the current lowered the output noise from 1.17 mV to 0.97 mV only (schematic of ``clkrx``, code 0).

The model and lane benches read φ(c) from the same deck with the lane's clock load on ``clkrx`` (three slicers and the divider on each phase), which moved φ(c) by up to 1.27 ps at tt on the schematic of ``clkrx``. Their phase run steps codes 0 to 31 only and gives code c + 32 the phase φ(c) + T/2 (section 4.2). The planted fault ``tests/faults/pi_unit_bit.patch`` steers unit 2 from code bit 1 in place of bit 0, and in the CI run of commit c11a7f0 the patched copy read a largest step of 60.2 ps at tt, which fails ``pi_step_max_tt``. In the CI run of commit c11a7f0 each corner of the bench took 1.92 to 1.98 minutes by the span of its files (section 9), just within the 2 of the plan, while a single run at tt of commit de15525 at a machine load of about 5 took 3.0 CPU-minutes. Each code is held three periods, because at two periods a code the ``clkb`` edge after a step reads up to 18 ps off while the interpolator's output has settled, which is the receiver's memory of the lengthened or shortened pulse. The cost stands in ``signoff/pending`` (``clkpi_cost``). The failures met in the design, each with its cause and fix, are recorded in the phase interpolator design notes, section 3.

The quadrature comes from a pole of ``rppd`` and ``cap_cmim``, so the steps follow the resistor and capacitor corners as well as the transistors. ``make crossed`` therefore runs the bench's sweep at the four crossed corners of section 5.4, without its supply and noise runs, with ``clkrx`` on its schematic. The table gives its run at revision 3141cc7 (``make crossed JOBS=1``, every leaf on its schematic). Every row holds at every crossing. The largest step at ``ss_bcs`` lies above the 36.6 ps target, as at ss, and ``ff_wcs`` has the least margin on the duty error, whose cause there was not studied.

=====================================================  ===============  ===========  ===========  ===========  ===========
Figure                                                 Limit            ``ss_cold``  ``ff_hot``   ``ss_bcs``   ``ff_wcs``
=====================================================  ===============  ===========  ===========  ===========  ===========
Largest step between adjacent codes, 63 to 0 included  ≤ 48.8 ps        34.4 ps      36.7 ps      39.0 ps      36.9 ps
Smallest step, 63 to 0 included                        ≥ 1 ps           15.3 ps      17.4 ps      16.9 ps      16.0 ps
Step from 63 to 0                                                       32.0 ps      36.7 ps      34.1 ps      36.9 ps
Extra and missing crossings of ``clk``                 0 and 0          0, 0         0, 0         0, 0         0, 0
Duty error at the ``clkrx`` input, worst code          within ±20 ps    −9.3 ps      −9.8 ps      −8.6 ps      −17.8 ps
=====================================================  ===============  ===========  ===========  ===========  ===========

6. Logic
========

The logic (``logic/rtl/``, top level ``rx_logic``) runs on ``clk320`` (3.125 ns) in one clock domain. It captures the twelve demultiplexer outputs on the rising edge of ``clk320``, decodes four symbols a cycle, builds a 32-bit word every fourth cycle, checks it against PRBS7, trains the interpolator's phase code and trains the six slicer thresholds. ``rst_n`` asserts every flip-flop at once and is released through a two-flop synchroniser. Verilator (``--lint-only -Wall``) and Yosys (``read_slang`` with every warning an error) read it without a warning (``make lint``, run in CI).

6.1 Ports
---------

The table lists the ports of ``rx_logic``.

=======================================  =========  ========  ==========================================================================================================
Port                                     Direction  Width     Function
=======================================  =========  ========  ==========================================================================================================
``clk320``                               in         1         logic clock from ``clkdiv``
``rst_n``                                in         1         asynchronous reset, active low
``data_in``                              in         12        demultiplexer outputs, bit 3s + i for slot s and slicer i (see below)
``reg_addr``, ``reg_wdata``, ``reg_we``  in         4, 16, 1  register write port
``reg_rdata``                            out        16        register read data, combinational from ``reg_addr``, valid two ``clk320`` edges after ``reg_addr`` changes
``en``                                   out        1         clock loop enable (``clkrx`` pin ``en``)
``short``                                out        1         CTLE calibration short
``boost``                                out        3         CTLE boost, bit 0 to ``boost0``
``codes``                                out        48        DAC code of slicer j in bits 8j + 7 to 8j, two's complement
``phase``                                out        6         interpolator phase code in reflected Gray code, bit K to the lane's pin ``phaseK``
``word``, ``word_valid``                 out        32, 1     received word, oldest bit in bit 31, new when ``word_valid`` is high (one cycle in four)
``word_clk``                             out        1         80 MHz, a registered divide-by-four of ``clk320``, rising two cycles after each new word
``ready``                                out        1         training done with no flag set
``prbs_lock``                            out        1         PRBS checker in lock, as ``STATUS`` bit 2 (section 6.4)
=======================================  =========  ========  ==========================================================================================================

Slot s of ``data_in`` is the symbol's place in time within one ``clk320`` cycle: 0 for even ``q0`` (the oldest), 1 for odd ``q0``, 2 for even ``q1`` and 3 for odd ``q1``. Slicer i is 0 for the low, 1 for the middle and 2 for the high threshold. Slicer j of ``codes`` and of the flags is 3p + i, with p = 0 for the even and 1 for the odd phase. Each symbol decodes as MSB = t1 and LSB = t0 XOR t2 (Gray code).

6.2 Registers
-------------

The registers are written and read synchronously to ``clk320``, as the table lists.

==========  ======================  ==============================  ======================================================================================================================================================
Address     Register                Reset                           Fields
==========  ======================  ==============================  ======================================================================================================================================================
0x0         ``CTRL``                ``route`` 1, ``prbs_enable`` 1  bit 0 ``start`` (a 1 restarts the bring-up, reads 0), bit 1 ``route`` (0 short, 1 long), bit 2 ``prbs_enable``, bit 3 ``manual``
0x1         ``BOOST``               short 2, long 6                 bits 2 to 0 short route, bits 5 to 3 long route
0x2         ``STATUS``              0                               bit 0 ``busy``, bit 1 ``ready``, bit 2 ``prbs_lock``, bit 3 ``phase_fail``, bits 9 to 4 ``timeout``, bits 15 to 10 ``search_fail`` (read only)
0x3 to 0x8  ``CODE0`` to ``CODE5``  0                               bits 7 to 0, the code that drives slicer j; once written, it drives the slicer while ``manual`` is set
0x9         ``TOL``                 ``tol`` 1, ``fraction`` 3       bits 4 to 0 ``tol``, search tolerance in counts, 31 for any larger value written; bits 9 to 8 ``fraction`` of the phase rule (1/4, 1/2, 3/4, 7/8)
0xA         ``ERRORS``              0                               wrong bits in the words compared in lock, 16 bits, saturating; a write clears it and ``CHECKED``
0xB         ``CHECKED``             0                               words compared in lock, 16 bits, saturating; a write clears it and ``ERRORS``
0xC         ``PHASE``               0                               bits 5 to 0 ``code``, the phase code driven, in binary (written while ``manual`` is set); bits 13 to 8 ``width``, codes in the trained run (read only)
==========  ======================  ==============================  ======================================================================================================================================================

A read holds ``reg_addr`` for two cycles of ``clk320`` and takes ``reg_rdata`` at the second rising edge, because the read select is timed as a two-cycle path from the address port (section 6.6). The register contents reach ``reg_rdata`` within one cycle, so a count that changes during the read is taken whole.

``BOOST`` resets to one setting for each route, the same at every corner, because the slice has no adaptation loop. The settings were chosen on the link model at tt, ss and ff (``python3 -m indar.model_bench --corner C --folder DIR --boost-table``). On the long route setting 6 gives the largest smallest eye over the three corners among the settings whose value depends on the wiring of every switch (1 to 6). On the short route setting 2 is the largest that keeps the eye open 1/16 UI either side of the trained phase at ss, where settings 3 and 4 overshoot.

6.3 Bring-up
------------

The sequence starts by itself when reset is released and moves on from each step at its time-out, as the table shows. Every count window is 32 cycles of settling after a code change (the DAC settles within 100 ns), 127 cycles of counting (254 decisions, every PRBS7 symbol twice) and one cycle of evaluation. The search's code steps at the end of that cycle, while the run of codes within ``TOL`` is updated in the first settling cycle of the next window. After the last code the search takes three more cycles to update its run, register the midpoint and set the code, and only then reports that it is done.

==================  ============================  =================  ==============================================
Step                Normal length                 Time-out           Outputs
==================  ============================  =================  ==============================================
Loop wait           512 cycles                    ends by its count  ``en`` high from here on
Offset calibration  1600 cycles                   3072 cycles        ``short`` high
Phase training      47,700 to 59,000 cycles       65536 cycles       ``short`` low, ``phase`` moves
Threshold search    40963 cycles (128 µs)         45056 cycles       ``short`` low
Ready                                                                ``busy`` low, ``ready`` if every flag is clear
==================  ============================  =================  ==============================================

Offset calibration checks each slicer's DAC ends first (mostly ones at −128 and mostly zeros at +127, where mostly means at least 128 of 254) and then finds, by an eight-step binary search, the last code at which its decisions are mostly ones. A slicer whose DAC ends still agree after four tries sets its ``timeout`` flag, keeps code 0 and takes no part in phase training or the search. The threshold search sweeps every slicer that did not time out from −128 to +127 at once and counts its ones against 192, 128 and 64 for the low, middle and high slicers. It keeps the longest run of adjacent codes within ``TOL`` of the target (the lowest run on a tie) and sets its midpoint, rounded down, only if the run spans at least 4 codes and touches neither end of the DAC. Otherwise the slicer keeps its calibration code and sets ``search_fail``, as does a slicer still searching at the time-out. A write to ``BOOST``, a write to ``CTRL`` that changes ``route`` or clears ``manual``, or a write to ``TOL`` that changes the fraction clears ``ready`` and runs phase training and the search again (section 6.7). While ``manual`` is set, each ``CODE`` register written since reset drives its DAC, and the sequence trains the other slicers.

Slicer noise can move the count at a plateau edge out of ``TOL`` and back in, which is why the search keeps the longest run and ignores short runs at the edges of a plateau. A numpy estimate of the search on the typical model links (``python3 -m indar.training --estimate 200 --noise 1e-3 2e-3 3e-3``, 1200 slicer searches for each route and noise) set no ``search_fail`` on either route at 1 to 3 mV rms, where a rule that needs every code within ``TOL`` in one span failed up to 7.75 % of them. Noise also lets a closed or narrow eye pass under either rule (7.5 % of searches on the closed eye and 36 % on the narrow eye at 3 mV rms), so the closed-eye and narrow-eye cases of the logic bench run at 0.3 mV rms.

``doc/training_tt.png`` shows the ones that the logic's own counters found at each code for the six slicers on the typical model of the long route, with the model's eye centres (``make training-plot`` at commit 0438713 on the clock receiver's earlier splitters and drivers, tt, link model from the schematic, 1 mV rms of slicer noise).

6.4 PRBS checker
----------------

``rx_prbs`` holds a PRBS7 generator (x^7 + x^6 + 1) that is seeded from the received bits, and compares each word with it once in lock. A bit of a word is predicted when it equals the XOR of the bits 7 and 6 before it, and ``word[31]`` is the oldest bit. The table gives the rules, applied to each word as it arrives.

===========  ===========================================================  ===================================================================================
State        Word                                                         Action
===========  ===========================================================  ===================================================================================
out of lock  ``word[15:0]`` all predicted and ``word[6:0]`` not all zero  the generator takes ``word[6:0]`` and ``prbs_lock`` is set; the word is not counted
out of lock  any other word                                               none
in lock      fewer than 8 bits differ from the generator's next 32 bits   the differing bits are added to ``ERRORS`` and 1 to ``CHECKED``
in lock      8 or more bits differ                                        counted as above, then ``prbs_lock`` is cleared and the next words seed again
any          reset, or ``prbs_enable`` clear                              ``prbs_lock`` is cleared and no word is compared
===========  ===========================================================  ===================================================================================

A seed and its run take the 23 newest bits of one word, so a word whose first 3 symbols precede the data can still lock. A word of zeros or of ones never seeds. Against the generator, such a word, or any whole word of a lane that slipped by one or more bits, differs in at least 10 bits, so it drops the lock. While no word arrives (``word_valid`` low or ``clk320`` stopped), the lock is held and nothing is counted, so a stopped lane shows only as a ``CHECKED`` short of the words expected. The checker is a three-stage pipeline. A word valid after rising edge k is compared at edge k + 1, where the wrong bits of each byte are registered. Their sum is taken at edge k + 2, where a burst drops the lock, and the word is counted at edge k + 3. A write to ``ERRORS`` or ``CHECKED`` at the edge where a word is counted wins.

The lane bench feeds the lane's twelve outputs, sampled at each rising ``clk320``, through ``rx_decode``, ``rx_gearbox`` and ``rx_prbs``. The words are framed so that the first counted word starts on the row that holds the first compared symbol. The word before it holds 13 to 16 preamble symbols and is the one that seeds. The counts are cleared as the first counted word arrives and read after the word that holds the last compared symbol, 4 words when the first compared symbol starts a row and 5 otherwise. ``rx_errors`` (row ``lane_rx_errors``) is ``ERRORS`` only when ``prbs_lock`` is set at the read and ``CHECKED`` equals those words. Otherwise it counts every bit of those words as wrong, 128 or 160 bits. The lane prints the raw count (``rx_count``), the lock (``rx_lock``), the words compared in lock (``rx_checked_words``) and the words expected (``rx_words``) beside it. The table gives them at tt from bench ``lane`` in the CI run of commit c11a7f0, with the clock receiver extracted and the other blocks as schematics.

======================================  ====================
Figure                                  Value at tt
======================================  ====================
``shift_bits`` (data against the rows)  18 bits (9 symbols)
``rx_first_row``, ``rx_last_row``       6, 22
``rx_lock``                             1
``rx_checked_words``, ``rx_words``      5, 5
``rx_count``                            0
``rx_errors`` (row ``lane_rx_errors``)  0 bits
======================================  ====================

The first compared symbol falls in the second slot of its row there, so the seeding word held 1 idle and 15 preamble symbols.

6.5 Logic bench
---------------

The logic bench (``python3 -m indar.logic_bench``, bench ``logic``) runs the RTL in Icarus under cocotb. Every ``clk320`` cycle the bench drives the twelve inputs with the decisions of four symbols from the link model: the sampled level of the typical corner at the trained phase for the boost that the logic drives (``tests/cases/link_tt.json``), the DAC transfer, each slicer's offset and seeded noise with the sigma that the file gives for its route (0.66 mV rms at tt on both routes, from the model's ``.noise`` terms). ``make logic-case`` writes such a file for each corner (``link_tt.json``, ``link_ss.json`` and ``link_ff.json``) with ``python3 -m indar.model_bench --corner C --folder build/case/C --case tests/cases/link_C.json``, outside signoff and so with the clock receiver on its schematic. The files of commit 23051f2 were generated at commit 985cc13 from the present circuits, with the interpolator's jitter in their windows. Every file also carries each route's waveform, the sampling instant of each phase code and the model's window at 1e-12 for the phase cases (section 6.7). The codes, boost and short that the logic drives come back two cycles later. Some cases use a synthetic link with an eye of a chosen shape. The table lists the cases.

=========================================================  ============================================================================================================================================================================================================================================================================
Case                                                       Checks
=========================================================  ============================================================================================================================================================================================================================================================================
``long_route_centred``                                     long route, ``ready`` and every code within 2 LSB of the model's eye centre
``short_route_offset_plus``, ``short_route_offset_minus``  short route with every slicer offset at +50 mV and at −50 mV, no flag and every code within 2 LSB of its eye centre
``offset_beyond_dac``                                      one slicer's offset beyond its DAC ends in its ``timeout`` flag while the other five train the phase and their thresholds
``phase_pad_0``, ``phase_pad_quarter``                     phase training alone on the long route from pad phases 0 and T/4 + T/256: the trained code and run are those that the rule gives on the heights measured, within the step's time-out, and the trained instant lies at least 20 ps inside the model's window
``phase_pad_half``, ``phase_pad_three_quarters``           the same from pad phases T/2 + T/128 and 3T/4 + 3T/256
``phase_pad_27_64``                                        the same from pad phase 27T/64, where the top falls between two coarse codes (design review, case H1)
``phase_closed_everywhere``                                an eye closed at every phase: the 16 coarse codes are measured, ``phase_fail`` is set, the code returns to 0 and ``ready`` stays low
``phase_fraction_register``                                training at each of the four fractions of ``TOL``, each written as the search starts, trains the phase again by the rule, and the run does not widen as the fraction rises
``phase_manual``                                           a written code in manual mode trains no phase, an eye scan walks the code five steps and a ``CODE`` write drives its DAC, and clearing ``manual`` trains the phase and searches again with ``ready`` low, after which the checker counts no error (design review, case H4)
``closed_eye``, ``narrow_eye``                             an eye that is just closed and an open eye narrower than 4 codes set ``search_fail``
``plateau_at_dac_end``                                     a plateau that touches a DAC end sets ``search_fail``
``long_route_noisy``                                       long route at 3 mV rms on a seed (22) at which noise splits a slicer's codes within ``TOL`` at a plateau edge, every code within 2 LSB of its eye centre, and a failure if no split occurs
``separated_runs``                                         slicer inputs shifted at three codes so that the middle eye's codes within ``TOL`` form runs of 6, 21 and 8 codes, and the search sets the midpoint of the run of 21
``boost_write_after_ready``                                a ``BOOST`` write after ``ready`` clears it and searches again at the new boost
``tolerance_register``                                     ``TOL`` resets to 1, holds 31, reads 31 after a write of 40, and the search at 31 sets the codes that a tolerance of 31 gives on the model
``manual_codes_and_restart``                               ``manual`` codes drive the DACs, and ``CTRL.start`` runs the bring-up again
``step_timeouts``                                          each step ends at its time-out when the calibration never finishes
``prbs_word_boundaries``                                   after a lock on word 0, one wrong bit at bit 31 or at bit 0 of a word counts once, as do adjacent wrong bits across a word boundary and both ends of three words (6), with ``CHECKED`` at the words compared; with ``prbs_enable`` clear nothing locks or counts
``prbs_all_zero_words``                                    100 words of zeros (3200 bits, a lane held at level 0) never lock, and ``ERRORS`` and ``CHECKED`` stay 0; words of zeros after a lock drop it at the first, which counts its wrong bits
``prbs_all_one_words``                                     the same with words of ones (a lane held at level 2)
``prbs_stopped_words``                                     with ``word_valid`` held low for 100 words, and with ``clk320`` stopped for as long, ``ERRORS`` and ``CHECKED`` stay 0
``prbs_burst_and_relock``                                  a word with 7 wrong bits keeps the lock and the next with 8 drops it, and the next clean word locks again (15 errors in 8 words); a slip of one symbol drops the lock with the wrong bits of the slipped word counted, and the checker locks on the new phase one word later
``prbs_saturation``                                        9400 words of 7 wrong bits each take ``ERRORS`` to 65535 without dropping the lock; ``CHECKED``, preloaded 6 words short, stops at 65535 after 20 more words
``prbs_lane_preamble``                                     the lane's 96 symbols behind 0 to 15 idle symbols, framed as the lane frames them, lock on the word before the first compared one, with no errors and ``CHECKED`` equal to the 4 or 5 words that hold the compared symbols
``reset_during_search``                                    a reset in the middle of the search, after which the bring-up runs cleanly
``reset_outputs``                                          no output is unknown or floating after reset (row ``logic_reset_unknowns``)
=========================================================  ============================================================================================================================================================================================================================================================================

The bench holds 30 cases. In the CI run of commit c11a7f0 every case passed, no output was unknown after reset, and the slicer whose offset lies beyond its DAC ended in a flagged time-out. In the same run the patched copies of section 8 failed 11 of the 30 cases with the search fault, none of them a PRBS or phase-only case, and 7 with the phase fault, five of them phase cases.

6.6 Flow
--------

The logic goes through the stock OpenROAD-flow-scripts flow of the ``ihp-sg13g2`` platform, configured in ``flow/config.mk`` and run by ``python3 -m indar.flow_bench`` (bench ``flow``, ``make flow``). Yosys reads every file in ``logic/rtl/`` with ``read_slang`` at run time. The flow loads the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty together, so placement, clock tree and routing repair against both. The bench's own timing run (``flow/timing.tcl``) then reads the routed database, the OpenRCX parasitics that the flow extracted from it, the SDC and both Liberty corners, and reports the worst path of each corner and of each ``data_in`` bit. The route violations are those that the detailed router's last iteration left. The bench fails with no figure when a step of the flow fails or a report is missing or unread. The table lists the settings that depart from the platform's defaults.

=====================================================================  ======================================================  ==============================================================================================
Setting                                                                Value                                                   Reason
=====================================================================  ======================================================  ==============================================================================================
``CORNERS``                                                            ``slow fast``                                           the flow repairs only the corners it is given
``ABC_AREA``                                                           1                                                       the area script, because placement removes ABC's buffers either way
``CORE_UTILIZATION``, ``PLACE_DENSITY``                                65 %, 0.75                                              shorter wire for the detailed router, with room left for repair buffers
``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``                             8, 100 µm                                               the Liberty fanout limit of 8 binds the clock tree at its leaves and its root
``HOLD_SLACK_MARGIN``                                                  0.05 ns                                                 hold repaired before routing keeps some slack after it
``MAKE_TRACKS``                                                        0.48 µm in x and 0.42 µm in y on Metal1 to Metal5       the kit's own tracks, on the cells' grid
layer adjustment (``FASTROUTE_TCL``)                                   0.8 on Metal2, 0.5 on Metal3, 0.2 on Metal4 and Metal5  Metal2 kept for the Via1 pads of the cells' Metal1 pins
``DETAILED_ROUTE_ARGS``                                                the stock arguments and ``-no_pin_access``              the detailed router reuses the pin access of the global routing step
``SKIP_ANTENNA_REPAIR_POST_DRT``, ``POST_DETAIL_ROUTE_TCL``            1, ``flow/antenna.tcl``                                 the stock repair loop, with pin access computed again for every route after a repair
``FILL_CELLS``                                                         ``sg13g2_fill_1`` to ``sg13g2_fill_8``                  plain fill, no decap cells
``SKIP_REPORT_METRICS``, ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``  1, empty, empty                                         the bench reads only its own timing run, so stage metrics and drop analysis are left out
``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``                           1, ``flow/post_cts.tcl``                                the SDC is read again on the built tree before the repair, so the port budgets follow the tree
=====================================================================  ======================================================  ==============================================================================================

The constraints (``flow/rx_logic.sdc``) time every port against ``clk320`` (3.125 ns), as the table lists. Before the clock tree is built every delay counts from the clock root. Once it is built, the register port, ``rst_n`` and the outputs count from the clock at the bus capture register, because the register master and the fabric sit on a tree balanced with the logic's, while ``data_in`` keeps the root, where the demultiplexers' clock is taken. The derate of 5 % (early 0.95 and late 1.05 on cells and nets) is part of the SDC, so the flow repairs against the same delays that the timing run reports, and the bench reads the derate back from the constraints that the timing run writes. The clock carries 0.10 ns of setup and 0.05 ns of hold uncertainty, inputs are driven by ``sg13g2_buf_4`` and outputs carry 10 fF. The reasons for each value are given in the flow design notes.

=======================================  =====================================  =========================================================================
Ports                                    Delay from ``clk320``                  Note
=======================================  =====================================  =========================================================================
``data_in``                              1.6 ns to 2.3 ns, from the clock root  launched on the falling edge at the slice, may move for 0.625 ns after it
``reg_addr``, ``reg_wdata``, ``reg_we``  0.2 ns to 1.0 ns                       register master on ``clk320``
``rst_n``                                0 ns to 1.0 ns                         recovery checked, removal false-pathed into the synchroniser
every output                             0 ns to 1.0 ns                         route and setup of the receiving registers
``reg_addr`` to ``reg_rdata``            two cycles for setup                   a read holds the address for two cycles (section 6.2)
=======================================  =====================================  =========================================================================

The table gives bench ``flow`` in the CI run of commit c11a7f0, timed on the routed layout with its extracted parasitics. Each slack is the worst path at that corner, and the bus figures are the worst of the twelve ``data_in`` paths.

=======================  ===========  ===========  ================================
Figure                   Slow corner  Fast corner  Row
=======================  ===========  ===========  ================================
setup slack              0.022 ns     0.951 ns     ``flow_setup_slack``, at least 0
hold slack               0.219 ns     0.058 ns     ``flow_hold_slack``, at least 0
``data_in`` setup slack  1.211 ns     0.951 ns
``data_in`` hold slack   0.753 ns     1.194 ns
derate                   5.0 %        5.0 %        ``flow_derate``, at least 5 %
route violations         0                         ``flow_route_violations``, 0
cells (no fill)          10464
cell area                150544 µm²
die area                 231486 µm²
=======================  ===========  ===========  ================================

The bench took 22.8 CPU-minutes, as it prints them from the resource usage of its processes, against the 10 of the plan. Most of it is spent in the detailed router, whose first three iterations reroute the whole block. That cost stands in ``signoff/pending`` (``flow``), and the attempts to cut it are recorded in the flow design notes. Earlier runs of the flow, before the phase training, are kept in the flow history notes.

6.7 Phase training
------------------

``rx_phase`` trains the interpolator's code between offset calibration and the threshold search, so the sequence runs loop wait, offset calibration, phase training, threshold search and ready (section 6.3). The code is held in binary in ``PHASE`` and driven from a register on ``phase[5:0]`` in reflected Gray code, so one pin changes at a step. An asynchronous reset returns the code to 0 at once and can move several pins together (all six from code 42), so the interpolator may pass through other codes for an instant. That is harmless while the logic is held in reset, because ``en`` then holds the clock loop at its reset level and nothing is sampled. The code moves one step at a time, the short way round the 64 codes and at most once every 8 cycles. An eye probe starts 64 cycles after the last step and counts after its 32 settling cycles, and the search starts at least as late after the last step of the training, so no counting window starts within 96 cycles (300 ns) of a step and the duty loop has settled.

At each code that it visits, the training measures the eye height with the eye probe of ``rx_cal``. Each slicer without a time-out finds both edges of its plateau by binary search, eight windows for the lowest code whose count lies at or below its target plus ``TOL`` and eight for the highest code whose count lies at or above its target less ``TOL``. The six slicers search in parallel, so a probe takes 16 windows (2564 cycles). The eye height is the narrowest plateau among the slicers without a time-out, in DAC codes and held at 63.

Both clock phases sample the same unit interval, so the eye height repeats every 32 codes and the training sweeps 32 codes. The sweep starts from the code held when the step starts, so a retraining starts from the trained code. A code passes when its height reaches the fraction in ``TOL[9:8]`` of a reference height, and the training runs these steps:

1. It measures 16 coarse codes two apart over the unit interval.
2. It finds the runs of coarse codes that pass against the largest coarse height, taken cyclically, and the top of each run (its first largest height). It measures the two codes beside the top of each of the two runs with the largest tops, and the largest height measured so far becomes the reference.
3. It takes the widest run of coarse codes that pass against the reference, cyclically from the one after the lowest failing code and the first on a tie, and measures the code beyond each end of the run. The run takes in each end code that passes.
4. The trained code is the run's centre, rounded up where it falls between two codes, plus a centre shift of one code (``CENTRE_SHIFT`` and ``ROUND_UP`` in ``rx_phase``), and ``PHASE.width`` holds the codes in the run.

With no coarse code passing against the reference the run is the reference's code alone, and with every coarse code passing the reference's code is taken and the run is 32 codes. The centre is taken rather than the largest height, because the short route's eye has a flat top on which noise moves the maximum. The codes beside the tops are measured because the long route's top is one code wide at tt. When it falls between two coarse codes the largest coarse height is a shoulder, 7/8 of it lets the late plateau pass, and the plateau's run can be the widest (design review, case H1). Measuring beside the tops of two runs finds the top even when one code of measurement error lifts the plateau's top above the shoulder (sampling phase notes, section 13). A training measures 18 to 22 codes.

With no coarse height of 4 codes or more, or at the step's time-out of 65,536 cycles, ``phase_fail`` is set and the code returns to its reset value of 0. The search still runs at that code, but ``phase_fail`` keeps ``ready`` low, as every other flag does. A write that clears ``ready`` (section 6.3) runs phase training and then the search again when it lands during phase training or later, and a write that lands earlier takes effect when phase training starts.

While ``CTRL.manual`` is set, the code walks to the one written to ``PHASE`` and nothing trains it, and the phase step only waits until the code has settled. Out of manual mode ``PHASE`` follows the code, so setting ``manual`` holds the present code, and ``manual`` must be set before ``PHASE`` is written. A bring-up in manual mode with only ``PHASE`` written still calibrates and searches all six slicers. An eye scan writes ``PHASE`` and the ``CODE`` registers and reads ``ERRORS``. Clearing ``manual`` trains the phase and searches the thresholds again, with ``ready`` low until both end (design review, case H4). Out of manual mode the slicers return to their trained thresholds, which may have been searched at a code that the host wrote, for example during an eye scan, so only a new training leaves phase and thresholds that belong together. A write that clears ``manual`` during the loop wait or the offset calibration changes nothing, because the sequence trains the phase next in any case.

Each measured code takes about 2,650 cycles of ``clk320``, so the phase step takes about 47,700 cycles (149 µs) for 18 codes and about 59,000 cycles for 22 codes, inside its time-out of 65,536 cycles. The longest step in the logic bench took 58,808 cycles in the CI run of commit c11a7f0 (``phase_cycles_max``). A whole bring-up on an open eye takes the phase step and about 43,000 cycles more, which is its length with the phase set in manual mode.

The long route's eye height against the sampling instant has a narrow main peak at the model's optimum and a broad late plateau. At tt, in DAC codes of eye height as the logic measures it, the peak reads 34 codes, falls to 14 codes at +195 ps and rises again to a plateau of 24 to 26 codes from +400 ps to +560 ps. The plateau reaches 74 % of the peak at tt and 66 % at ss, and at ff a second, narrow hump 317 ps after the optimum reaches the peak's height. The model's window at 1e-12 on that route is −28.5 to +109.2 ps at tt, −26.6 to +94.5 ps at ss and −497.7 to +99.3 ps at ff (section 4.2), so only the main peak lies inside it. The short route's eye is wide and flat-topped at every corner. The fraction must therefore lie above the plateau's share of the peak, which leaves 7/8 of the four settings, and the training must find the peak's top, whose run at 7/8 is only 2 or 3 codes wide.

The centre shift and its rounding were chosen with the rule above on case files of the present circuits at every corner, written at commit f5310a9 without the interpolator's jitter in the window. The table gives, for each setting, the trainings that ended less than 20 ps inside the window and the smallest margin on the long route, over 24,576 trainings at each corner (256 pad phases, 32 starting codes and slicer offsets of 0, +50 mV and −50 mV), from ``python3 -m indar.training --rule-sweep`` at commit 0d08a45 (sampling phase notes, section 13.3). No setting ended a training of the short route below 20 ps.

=====================  ====================  ====================  ====================
Shift, rounding        Long, tt              Long, ss              Long, ff
=====================  ====================  ====================  ====================
0, down                1,917 below, 15.5 ps  3,183 below, 12.3 ps  0 below, 23.7 ps
0, up                  0 below, 28.5 ps      0 below, 21.5 ps      0 below, 30.1 ps
+1, down               0 below, 35.9 ps      0 below, 35.8 ps      0 below, 46.4 ps
+1, up (chosen)        0 below, 44.3 ps      0 below, 33.1 ps      0 below, 46.4 ps
+2, down               0 below, 39.5 ps      737 below, 8.5 ps     0 below, 21.2 ps
+2, up                 31 below, 14.3 ps     2,417 below, −3.7 ps  185 below, 15.9 ps
=====================  ====================  ====================  ====================

The interpolator's jitter takes about 6 to 7 ps off the window's early edge and 3 ps off its late edge. With that taken off, a shift of +1 rounded up leaves 41.3, 30.1 and 42.6 ps at tt, ss and ff, against 28.9 ps at tt and 28.8 ps at ss rounded down, so +1 rounded up was chosen. ``TOL.fraction`` resets to 3 (7/8, ``FRACTION_RESET`` in ``rx_regs``). The model bench's own trainings, with the jitter in the window and the measured heights, are given in section 4.2.

``doc/phase_training_tt.png`` shows one RTL training of the typical long route at boost 6 on the logic bench's case file (``tests/cases/link_tt.json``). It gives the eye height in DAC codes against the phase code, the model's noise-free heights at every code, the heights that the RTL measured at its coarse and edge codes, the line at 7/8 of the largest coarse height, and the trained run and code. It shows the rule before design review case H1, with a centre shift of +2 codes rounded down. The largest coarse height lies at code 24, the run at 7/8 holds codes 24 and 25, and the trained code is 26. The figure was made by ``make phase-plot`` (``python3 -m indar.training --folder build/phase_plot --phase-plot doc/phase_training_tt.png``) at commit d765623, on the case file written by ``make logic-case`` at commit 559e6c5 (link model of tt, clock receiver on its schematic).

.. image:: phase_training_tt.png
   :width: 80 %

7. Power
========

Each block group of ``circuits/lane.sp`` draws its supply through its own 0 V source inside the lane subcircuit, and the lane prints each group's mean power over the 64 compared symbols beside the energy per bit. The taps change no device (lane design notes, section "Block power from supply taps"). The energy per bit comes from the bench supply's current over the same symbols, so it holds the clock receiver, the loop, the bias and the termination centre taps, and also the bench's 50 µA reference current into ``iref``, which enters the slice outside the taps. The table gives the figures at typical beside the architecture's budget, from benches ``lane`` and ``lane_short`` in the CI run of commit c11a7f0 (clock receiver extracted, other leaves on the schematic). The budget of the whole lane leaves out the 2.5 mW of the architecture's monitor path, which is not built. The last column gives the block benches' figures, those of ``ctle`` (schematic), ``clkpi`` and ``clkrx`` (clock receiver extracted) from their benches in the same CI run and the others from development decks on the schematic.

=======================================  ==========  ================  =================  ===========
Block                                    Budget      Lane, long route  Lane, short route  Block bench
=======================================  ==========  ================  =================  ===========
``ctle``                                 3.0 mW      2.44 mW           2.44 mW            2.43 mW
six ``slicer``                           0.6 mW      0.453 mW          0.454 mW           0.58 mW
six ``sdac``                             0.7 mW      0.656 mW          0.656 mW           0.63 mW
six ``demux`` and ``clkdiv``             0.4 mW      0.224 mW          0.224 mW           0.28 mW
``clkpi``                                1.0 mW      0.831 mW          0.833 mW           0.85 mW
``clkrx`` with replica, pump and loop    1.6 mW      1.320 mW          1.320 mW           1.32 mW
``bias`` and both ``rxterm``             0.4 mW      0.313 mW          0.313 mW
Reference current from the bench supply              0.061 mW          0.061 mW
Whole lane                               7.7 mW      6.30 mW           6.30 mW
Energy per bit                           3.0 pJ/bit  2.46 pJ/bit       2.46 pJ/bit
=======================================  ==========  ================  =================  ===========

Every group lies within its budget on both routes, and the two routes differ by 1 µW in all. The slicers and the demultiplexers draw less in the lane than in their development decks, which drove them with other clocks and data. At ss and ff the whole lane draws 5.41 and 7.57 mW on the long route in the same CI run (2.11 and 2.96 pJ/bit), and the CTLE's share of the whole is 37 % at ss and 42 % at ff. The power of the earlier lanes is kept in the lane history notes.

8. Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project and that must fail its row or check there. The table lists the six that run in CI, four in ``signoff/indar.toml`` and two in ``signoff/clkrx.toml``, with the figure that each patched copy printed in the CI run of commit c11a7f0, where all six were caught. The boost-wiring fault simulates the clock receiver extracted from the patched copy's layout, the interpolator fault reruns bench ``clkpi`` at tt alone, and the search and phase faults run the RTL alone. The pump swap reruns the drawn block's settle at three corners.

==========================  =============  ===========================  ======================================================================
Patch                       Configuration  Row or check that must fail  Figure in a patched copy
==========================  =============  ===========================  ======================================================================
``search_lowest.patch``     ``indar``      ``logic_failures``           11 of 30 cases failed, none of them a PRBS case
``phase_first_code.patch``  ``indar``      ``logic_failures``           7 of 30 cases failed, five of them phase cases
``ctle_boost_bit.patch``    ``indar``      ``model_eye_slow``           22.6 mV at ss, with setting 1 the best at 90.8 mV
``pi_unit_bit.patch``       ``indar``      ``pi_step_max_tt``           60.2 ps at tt
``pump_swapped.patch``      ``clkrx``      ``clkrx_skew_settled``       250.7, 188.1 and 281.9 ps at tt, ss and ff
``missing_contact.patch``   ``clkrx``      LVS of the drawn block       44 nets in the layout against 43 in the schematic, ``vpump`` unmatched
==========================  =============  ===========================  ======================================================================

The patches plant these faults:

- ``search_lowest.patch``: the threshold search keeps the lowest code of its longest run in place of the run's midpoint.
- ``phase_first_code.patch``: phase training keeps the first code of its widest run in place of the run's centre.
- ``ctle_boost_bit.patch``: the switches of boost bits 1 and 2 are driven from bit 0, as copied from bit 0's lines, so setting 6 switches in no unit. No boost switch driven from a single wrong bit fails ``model_eye_slow``, because every such wiring leaves at least 2 of the 7 units at setting 6 (67.1 mV at ss with 2 units, link model design notes, section 6), so the patch rewires two bits.
- ``pi_unit_bit.patch``: the switches that steer unit 2 of the interpolator take code bit 1 in place of bit 0, so in each quadrant one step moves two units and another none.
- ``pump_swapped.patch``: the charge pump's up and down steering are exchanged in ``circuits/clkrx.sp`` and ``layout/clkrx.py`` alike, built with ``make layout``, so that its build draws the block again, signoff extracts the patched layout and LVS still matches, and the fault is caught by the settled skew rather than by LVS.
- ``missing_contact.patch``: the contact from the drain of ``xcsu1`` to its ``vpump`` column is removed from the layout, built with ``make layout``.

The figures of the earlier CI runs are kept in the sign-off history notes.

9. Simulation cost
==================

Each bench runs its ngspice jobs one at a time with one thread, and signoff spreads the benches over the cores. The table gives each bench in the CI run of commit c11a7f0, with the clock receiver extracted, against the budget that the plan gives each run. The time of a run is read from the span of its files, from the first written to the last. That span is close to the run's CPU time when the cores are not all busy, because every ngspice run is single-threaded, and it includes time spent waiting for a core when they are. The flow runs OpenROAD on two threads, so its CPU time is the one that the bench prints from the resource usage of its processes. A planted fault reruns its bench at that row's corners, and the missing contact reruns LVS alone.

===========================================================  ==========  ===================  ==========================================  ===========
Bench                                                        Runs        Budget for each run  Each run in CI                              Total in CI
===========================================================  ==========  ===================  ==========================================  ===========
``clock`` of ``signoff/clkrx.toml`` (settle only)            3 corners   2 min                0.79 to 0.85 min                            2.5 min
``clock`` of ``signoff/clkrx.toml``, fault ``pump_swapped``  3 corners   2 min                0.60 to 0.73 min                            2.0 min
``ctle``                                                     3 corners   1 min                0.18 to 0.27 min                            0.7 min
``clock``                                                    3 corners   2 min                1.18 to 1.41 min                            3.8 min
``ramp``                                                     3 corners   4 min                5.21 to 6.45 min                            17.2 min
``clock_mismatch``                                           10 samples  2 min                1.14 to 1.82 min                            15.7 min
``offset``                                                   30 samples  40 s                 11 to 24 s                                  7.3 min
``clkpi``                                                    3 corners   2 min                1.92 to 1.98 min                            5.9 min
``clkpi``, fault ``pi_unit_bit``                             tt          2 min                1.59 min                                    1.6 min
``model``                                                    3 corners   5 min                6.06 to 6.50 min                            19.0 min
``model``, fault ``ctle_boost_bit``                          ss          5 min                5.85 min                                    5.9 min
``lane``                                                     3 corners   12 min               10.61 to 11.76 min                          33.4 min
``lane_short``                                               tt          12 min               11.24 min                                   11.2 min
``logic``                                                    once        3 min                2.48 min                                    2.5 min
``logic``, fault ``search_lowest``                           once        3 min                2.11 min                                    2.1 min
``logic``, fault ``phase_first_code``                        once        3 min                2.43 min                                    2.4 min
``flow``                                                     once        10 min               12.93 min on two threads, 22.8 CPU-minutes  22.8 min
===========================================================  ==========  ===================  ==========================================  ===========

The spans add up to 156 minutes, more than the run's user time, because they include the waits for a core. The lanes, the flow, the model and the supply ramp take 104 of them. Against the plan's budget ``model`` and ``ramp`` run over at every corner and ``flow`` by more than twice, while every other bench lies within it. The model and lane benches run the interpolator's phase over codes 0 to 31 only (section 4.2), which took 0.55, 0.51 and 0.46 of the 64-code run's CPU time at tt, ss and ff side by side, because the operating point and the settling periods before the first step do not shrink. The interpolator's jitter term adds one ``.noise`` run of about 7 CPU-seconds to every model and lane run (simulation cost notes, section "Model bench profile and the phase run over half the codes").

The table gives the whole of CI, ``time bash .ci/run`` on a clean clone with an empty home directory and 8 cores with nothing else running, against the 150 CPU-minutes allowed.

==============  ===========  =================  ===================
Run             Wall time    CPU-minutes, user  CPU-minutes, system
==============  ===========  =================  ===================
commit c11a7f0  31 min 36 s  153.9              1.7
commit 4825b55  33 min 17 s  155.1              1.7
==============  ===========  =================  ===================

The run of commit 4825b55, the phase addition before this work, was made on the same machine right after, with the present lock file copied in so that its run went through. It had taken 141.8 CPU-minutes on an earlier quiet machine (design review, case H3), so the machine read about 1.09 times slower on this day, and the present CI costs 0.99 of the earlier one. The run of commit c11a7f0 is 3.9 CPU-minutes (2.6 %) above the 150 allowed, so the cost stands open in ``signoff/pending`` (``ci_cost``). ``make crossed`` (42.2 CPU-minutes), ``make mismatch-ss`` and ``make lane-short`` run outside CI.

The attempts to cut the cost, the earlier CI runs and the paired runs that measured each change are recorded in the simulation cost notes and the simulation cost history notes.

10. Limitations
===============

Only the clock receiver is drawn. Its extracted netlist carries wiring capacitance and no wire resistance, so both clock spines are simulated as capacitance alone (section 5.5), its DRC runs without the density and antenna rules, and the other leaves are schematics with estimated wire loads between them. The logic is routed by the stock OpenROAD flow (section 6.6), whose bench cost 22.8 CPU-minutes in the CI run of commit c11a7f0, against the 10 of the plan, and the whole CI run took 153.9 CPU-minutes against the 150 allowed (section 9).

After training nothing tracks the supply or the temperature. The long route is error-free on codes trained at the operating temperature, but codes trained at −25 °C and held made 5 bit errors in 128 at 125 °C on the fast corner (transistor lane, schematic, design review case H2), so until tracking is built the slice must be trained again, by a ``BOOST`` write that retrains the phase and the thresholds (section 6.3), after the die temperature moves. The sampling instant also moves against the data by −26.8 to −36.1 ps per 100 mV of supply, and at ss a training keeps as little as 10.9 ps of its margin at 1.26 V on the link model (section 4.2). The tracking rows ``track_flags``, ``track_slicer_margin`` and ``track_window_margin`` stand in ``signoff/pending`` until tracking is built. The phase rule was checked on noise-free eye heights and with one code of height error on every code. With two codes of error the late plateau of the long route can reach 7/8 of the top, and every rule tried missed at tt and ss (sampling phase notes, section 13.2).

Several budget lines and crossed-corner figures stand as misses with their best figures, each after three or more recorded attempts:

- the CTLE's output common mode at ``ff_hot``, 0.743 V against 0.75 V (section 5.4, schematic)
- the slicer's delay and hysteresis at ``ss_cold``, 494 ps and 5.3 mV against 400 ps and 3 mV (section 5.4, schematic)
- the loop-off skew's change across the supply ramp at ss, 88.4 ps extracted against 80 ps, which comes from the front end's output duty, while the lag itself is 3.7 ps against its 5 ps (section 5.2, clock receiver supply notes)
- the random main-to-replica sigma, 4.88 ps at tt and 5.14 ps at ss extracted against 1.5 ps, although the settled skew at yield is met at both (15.33 ps and 15.99 ps against 20 ps, section 5.2)
- the random jitter that the phase interpolator adds, 1.80 to 2.03 ps rms against 0.5 ps (section 5.6)
- the slicer distance, 3.13 to 5.26 mV on the long route at the fixed pad phase against the 3 mV placement budget, the largest at ss, where on the circuit before the interpolator the model's outer levels lay 3.4 to 3.7 % outside the transistors' at the clock edge (section 4.3)

Every ``demux_timing`` row fails at ``ff_wcs`` in ``make crossed`` because of the deck's iteration options, while the same deck without them holds every row there (section 5.4, ``crossed_demux_timing``).

The stretch row ``timing_margin_stretch`` reads 0.125 UI at tt and 0.104 UI at ss against 0.2 UI in the CI run of commit c11a7f0 (section 4.2). The error-rate figures are model estimates with their noise and jitter, and a lane run compares 128 bits. The crossed-corner table of section 5.4, the training plot of section 6.3 and the margin scan of section 4.1 were made on the schematic of earlier circuits, the lane eye plot of section 4.3 before the interpolator, the phase training plot of section 6.7 on the rule before design review case H1, and the bathtub plot of section 4.2 with the clock receiver on its schematic. Every open item is listed in ``signoff/pending``.
