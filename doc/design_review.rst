Design review of the channel plan
=================================

The plan was reviewed against the specification before any design work, by
hand calculation only. Each finding below names the failing case, its
severity, what the design does about it, and the run that covers it. A
row that is not built yet, or not met, stands in ``signoff/pending`` with its
reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A trim span equal to the bare R x C corner spread leaves ss and ff 1 to
       2 % of gain off the table once the input and buffer delays are counted.
     - critical
     - Four pins decode to 16 taps spaced 3.44 % in R0 (about 2 % of gain per
       code) with code 8 at 55 kOhm, so 8 codes face ff. The trim bench prints
       the landing residual in codes.
     - ``trim`` (gain_trim at every corner, gain_trim_mismatch in six
       mismatch samples at tt)
   * - 2
     - The gain chain left out the input lags, so the typical mid-code gain was
       about 0.95.
     - major
     - Cin is set from the whole-channel gain at typical, so the typical corner
       lands on code 8.
     - ``channel`` (function_tt), trim landing residual at tt
   * - 3
     - A video step fixed in time breaks every t0 other than 2 clocks, so the
       lambda sweep never happens.
     - major
     - The phase generator has a ``transfer`` output at 200 - 25N ns, and the
       bench CCD model steps on it.
     - ``channel`` at N = 2; ``phase_bench`` checks ``transfer`` for every
       code; the lambda sweep of ``make records``
   * - 4
     - The ADC sampled on the edge that ends hold.
     - major
     - ``adc_strobe`` rises half a clock before hold ends, and every pixel bench
       reads the output there.
     - ``channel``, ``crosstalk``, ``inl``, ``phase_bench``
   * - 5
     - A change of t0 mid-pixel let integrate overlap hold, and codes 0 and 5
       to 7 gave empty or merged phases.
     - major
     - t0 is taken at slot 0 and held to 1..4.
     - ``phase_bench`` (all eight codes, a change in every slot, overlap and
       12.5 ns gap checks), ``phase_reset``
   * - 6
     - Noise referred by the small-signal gain (about 1.64) instead of the
       sampled gain lets a 320 uV channel read 195 uV.
     - major
     - The noise bench measures the channel's transient gain in the same run,
       weights the integrate network by 1 - exp(-2 lambda), and refers the
       total by that gain. The arithmetic has the 55 kOhm, 1 pF known answer.
     - ``noise``; the noise tests in ``tests/test_figures.tcl``
   * - 7
     - Quantisation, R0's temperature drift and hot trim switches take the
       ss_hot gain past -3 %.
     - major
     - The tap switches are 16 um nfets in an isolated p-well that follows
       ``buf_out``, about 60 to 100 Ohm at typical over the swing.
     - ``trim`` (gain_temp at every corner, ss_hot and ff_cold included)
   * - 8
     - Trim switches on X see 0.3 to 1.06 V, so at 1.71 V their resistance
       moves with level and costs about 0.34 % INL.
     - major
     - The switches sit on the Y side (0.3 to 0.7 V). Their junctions on Y are
       bootstrapped by the well, because 15 plain 16 um switches gave 0.13 %
       INL in a study run.
     - ``inl`` at every corner
   * - 9
     - At N = 4 the clamp lasts 37.5 ns and leaves 1.4 mV on X, about 0.29 %
       crosstalk.
     - major
     - The clamp switch is about 60 Ohm (Ron x Cc under 1 ns). The output full
       scale is 0.4 V in every mode.
     - ``crosstalk`` at N = 2; N = 4 with the second review's case 1
   * - 10
     - A drawn core could be simulated from a netlist that LVS never matched.
     - major
     - The core gets its layout key and an analog configuration when it is
       drawn.
     - ``signoff/cds_core.toml`` (DRC, LVS, extraction, core_inl and the
       layout fault); the core's layout key in ``signoff/alfis.toml``, so
       every row of the channel runs on the extraction

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With t0 = 4 clocks the 37.5 ns clamp must also settle Cc through the
       preamplifier's closed-loop output resistance, (Ron + 1/(beta gm1)) x Cc
       of about 16 ns, which leaves about 0.28 % crosstalk.
     - major
     - The preamplifier tail went from 480 to 960 uA at the same input
       width, gm1 from 3.0 to 4.4 mS, and crosstalk at t0 = 4 from -0.47 %
       to -0.166 % at tt. With the revised phases of the third review the
       row is met at every corner.
     - ``crosstalk_n4`` row of the project's configuration
   * - 2
     - Restore and the CCD reset began on the edge that ends integrate, where
       the sample is taken, so skew between them corrupts the sample.
     - major
     - Restore starts at 12.5 ns and the CCD reset runs from 12.5 to 25 ns.
     - ``phase_bench`` checks the integrate-to-restore gap across the pixel
       boundary

Third review
------------

The revised plan was read after the first channel, by hand calculation,
against the first channel's files and runs. Cases 16 to 21 came from running
that channel's benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - A reset of the S/H bottom plate in the hold-to-integrate gap keeps most
       of Cs's charge, because the floating top plate follows, and it has no
       12.5 ns slot of its own.
     - critical
     - No bottom-plate reset. Tracking starts 12.5 ns before the clamp and
       Co reset release, so the charge left on Cs lands on buf_out and vref
       while Y is held; hold ends and adc_strobe rises one step earlier.
     - ``phase_bench`` (windows, the two overlaps, the gaps);
       ``crosstalk_n1`` and ``crosstalk_n4`` at every corner
   * - 12
     - In restore with the clamp closed, the restore switch puts a pole and a
       zero inside the preamplifier's unity loop, near 52 degrees.
     - major
     - The loop bench measures restore with clamp as a phase of its own.
     - ``preamp_loop``, phase ``restore_clamp``, every corner
   * - 13
     - Half the preamplifier current leaves too much of restore's release
       step on X at t0 = 4 clocks at ss_hot.
     - major
     - The 960 uA tail stays; the supply budget is 3.0 mA.
     - ``crosstalk_n4`` at ss_hot; ``power``
   * - 14
     - The noise budget counted the sampled S/H amplifier once, left out the
       clamp's noise gain and the reference and restore terms.
     - critical
     - The noise bench prints one figure a term: restore residue, clamp,
       Co reset, integrate, sample, hold and the bias cell's reference term.
       The blocks were reworked against the three rules of the budget.
     - ``noise`` at every corner
   * - 15
     - The lambda sweep was held against the ideal ratios, which the input
       delay moves by -13 to +6 %.
     - major
     - The model carries td and tau0 per corner, fitted to the core's step
       where t0 of 1 to 4 clocks samples it, and the lambda sweep holds the
       transistor gain in each mode against the model.
     - ``model`` (model_gain at tt); the lambda sweep of ``make records``,
       recorded in the datasheet
   * - 16
     - The channel bench's reset levels ramped within each pixel, because a
       random parameter is drawn again at each use.
     - major
     - Each level is drawn once and copied into a plain parameter.
     - ``tests/test_decks.tcl`` runs the bench's source lines and checks
       that each level is flat and that the levels differ; a case with the
       old form must ramp
   * - 17
     - Crosstalk at t0 = 1 clock was never run; 25 ns of tracking did not
       settle at ss.
     - critical
     - Tracking now lasts 50 ns at t0 = 1 clock, and the buffer and S/H
       recover within it.
     - ``crosstalk_n1`` row of the project's configuration
   * - 18
     - R0 was drawn at a width that Magic's generator cannot draw.
     - major
     - R0 is built from identical units of a drawable width, each segment a
       whole number of units.
     - ``cds_core`` LVS
   * - 19
     - ff_cold landed past the trim table.
     - major
     - Taps re-placed, non-uniform, so ss, tt and ff land near a tap with
       table to spare at each end; the trim bench prints the residual in
       codes and the step around it.
     - ``gain_trim``, ``gain_temp``, ``gain_trim_mismatch``
   * - 20
     - The drawn core's schematic carried ideal wire capacitors.
     - major
     - The drawn core's schematic drops them; extraction gives the wiring.
     - ``cds_core`` LVS and extraction
   * - 21
     - A missing compiled phase generator only warns in d_cosim, so a bench
       could read figures from a dead channel.
     - major
     - The pixel figures fail when the strobe or transfer never rise.
     - ``tests/test_decks.tcl`` takes the compiled model away and expects no
       figure (the run either shows stuck phases or hangs)

Review of the S/H rework
------------------------

The S/H that empties Cs at the start of tracking and samples onto a local
reference follower was read against the plan, its schematic netlists and
case 11, by hand calculation only. No fault was critical.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - At t0 = 4 clocks a dark pixel's hold settles only to about 0.3 % at
       the strobe at ss_hot, short of the plan's 0.02 %.
     - major
     - The S/H sink and its bias ladder were resized for headroom, and the
       linearity row of that mode judges the effect on the held samples.
     - ``inl_n4`` at every corner
   * - 23
     - The follower's lag and the emptied Cs lower the chain's gain, so the
       trim table no longer spans ss to ff.
     - major
     - Taps re-placed on the new gains, ss, tt and ff each within a
       quarter code of a tap. A fit to the trim runs shows the loss is
       the same 9 % at every corner.
     - ``gain_trim``, ``gain_temp``, ``gain_trim_mismatch``
   * - 24
     - The noise budget leaves out the follower's own noise and the
       amplifier's flicker noise.
     - minor
     - The noise bench counts the reference term and a flicker term over
       1 Hz to 100 kHz.
     - ``noise`` at every corner
   * - 25
     - The follower is a loop of its own, with 20 pF on its output, and no
       bench shows its margin.
     - minor
     - The local loop bench breaks it in two switch phases.
     - ``local_loops`` (row ``pm_local``)

Fourth review
-------------

The second stage of the plan (the sign-off budget, short layout scripts,
nearly equal trim steps, the model in every mode, and the gain_x2 and pd
modes) was read by hand calculation against the built channel's netlists,
datasheet and pending list. Case 31 comes from runs of the landed channel
at tt. Cases 27 to 30 belong to the two modes, which are not built yet, so
their rows stand in ``signoff/pending`` under ``gain_x2_mode`` and
``pd_mode``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - Equal trim steps with half a code of table beyond ss and ff put both
       corners midway between two taps, about 0.9 % off, and ff_hot then
       reads about -3.1 % with its 27 C code.
     - critical
     - The taps are re-placed for nearly equal steps with each process
       corner on a tap: ss on code 0, tt on code 8 and ff on code 15. The
       string ends at the last tap, so no unit hangs past code 15.
     - ``trim`` (gain_trim, gain_temp at every corner,
       gain_trim_mismatch); the trim table record of ``make records``;
       ``trim_between_codes`` in ``signoff/pending``
   * - 27
     - The bias start-up fires only once after the supply ramps, so after a
       power-down pulse the core would stay at zero current.
     - critical
     - In power-down the start-up's timing capacitor is emptied and its
       injecting branch opened, so it fires again when pd falls.
     - startup_pd, with the pd mode (``pd_mode`` in ``signoff/pending``)
   * - 28
     - A 1 ms wake-up run as a clocked channel costs about 650 pixel decks
       a corner, far past the sign-off's CPU budget.
     - critical
     - The wake-up runs as two decks of one bench: 1 ms without the clock,
       then a short pixel stream started from its node voltages. The
       budget is 100 CPU-minutes for the present rows.
     - wake_gain, with the pd mode; the README's CPU time of the last clean
       run; ``ci_time`` in ``signoff/pending`` until the budget holds
   * - 29
     - With the idle Cf half on the summing node the feedback factor halves
       exactly, so td grows by about 1.8 ns, the x2 gain at the x1 code
       reads 4 to 6 % low, and the preamplifier's bow doubles.
     - major
     - The x2 mode takes its own code from the same 27 C search and is held
       to the x1 limits; its INL is budgeted at the halved feedback factor.
     - gain_x2, gain_temp_x2 and inl_x2, with the gain_x2 mode
       (``gain_x2_mode`` in ``signoff/pending``)
   * - 30
     - In power-down with the clock running, the phase generator's flops and
       the reference ladder draw more than the 10 uA standby budget.
     - major
     - The phase generator is held in reset behind the library's clock
       gate, and the ladder is switched off.
     - standby and standby_logic, with the pd mode
   * - 31
     - 10 mV of supply ripple at 1.37 MHz spread dark samples over 14.3 mV
       peak to peak (2.9 dB), because the preamplifier's vcm_f filter
       capacitors were PMOS capacitors to vdd.
     - major
     - Every filter is referenced to the node that its signal is referred
       to. The vcm_f capacitors are now PMOS devices in accumulation, with
       their n-well on vss.
     - ``supply_rejection`` at every corner (at least 40 dB), open in
       ``signoff/pending`` at 25 to 30 dB
   * - 32
     - Res and cap opposite the FETs put the code-8 gain at 1.191 and 0.821,
       beyond the taps.
     - major
     - Three tapped columns; taps at 58 to 116 units.
     - ``trim`` at the crossing corners (``make crossings``)
   * - 33
     - Fast FETs with res and cap low, trimmed at 1.8 V, read -1.08 % at
       1.71 V, 27 C and -3.50 % at 70 C.
     - major
     - Code 14's tap moved from 112 to 110 units.
     - ``gain_trim_supply``, ``gain_temp_low_supply`` (``make crossings``)
   * - 34
     - On the extracted core, noise missed the buffer's devices and pixel
       decks ran code 8 everywhere.
     - major
     - Buffer devices found by their nets; pixel decks run at the process
       corner's code.
     - ``noise``; ``trim_on_process_code`` and the pixel rows
   * - 35
     - The documents left out the ADC's load and sampling instant, the wait
       after power-up and the supply behind each corner's figures.
     - minor
     - Pin and phase tables, results and trim sections give them.
     - read in the datasheet and README
   * - 36
     - The 250 us power-up wait left out the preamplifier's vcm_f filter,
       whose time constant behind the vcm_pre filter is up to 127 us.
     - minor
     - The datasheet works its time constants from the kit's models and
       gives 1.3 ms.
     - read in the datasheet
