Design review of the channel plan
=================================

The plan was reviewed against the specification before any design work, by
hand calculation only. Each finding below names the failing case, its
severity, what the design does about it, and the run that covers it. Runs
marked *later* belong to the corner, layout and model stages and are listed
in ``signoff/pending`` until they exist.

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
     - ``trim`` (gain_trim at tt now, every corner later; gain_trim_mismatch
       later)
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
       code; the model's lambda sweep *later*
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
     - gain_temp at ss_hot and ff_cold *later*
   * - 8
     - Trim switches on X see 0.3 to 1.06 V, so at 1.71 V their resistance
       moves with level and costs about 0.34 % INL.
     - major
     - The switches sit on the Y side (0.3 to 0.7 V). Their junctions on Y are
       bootstrapped by the well, because 15 plain 16 um switches gave 0.13 %
       INL in a study run.
     - ``inl`` (tt now, every corner later)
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
     - *later*: the drawn core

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
     - Fixed at typical: the preamplifier tail went from 480 to 960 uA at
       the same input width, gm1 from 3.0 to 4.4 mS, and crosstalk at
       t0 = 4 from -0.47 % to -0.166 %. Still open at ss (-0.49 % at
       ss_hot) and on the pending list; the corners are the next stage.
     - ``crosstalk_n4`` row of the project's configuration
   * - 2
     - Restore and the CCD reset began on the edge that ends integrate, where
       the sample is taken, so skew between them corrupts the sample.
     - major
     - Restore starts at 12.5 ns and the CCD reset runs from 12.5 to 25 ns.
     - ``phase_bench`` checks the integrate-to-restore gap across the pixel
       boundary
