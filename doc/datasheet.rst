ALFIS datasheet
===============

ALFIS is a correlated-double-sampling front end for the CCD of an intraoral
dental X-ray sensor. It reads one CCD output at 5 Mpixel/s with a gain of
1.0 and at most 200 uV rms of input-referred noise, and drives the 2 pF input
of the sensor's ADC. It is built on the SKY130 1.8 V devices and works from
1.71 to 1.89 V and 0 to 70 C.

The channel uses improved CDS, after Wey and Guggenbuehl, "An Improved
Correlated Double Sampling Circuit for Low Noise Charge-Coupled Devices",
Section IV. A capacitive preamplifier drives the clamp capacitor Cc. While
the clamp is closed, the filter input X sits at the reference vref and the
filter capacitor Co is reset to vref. Both switches open on one edge, and
the video step then charges Co through the trimmed resistor string R0 for
t0 alone. A unity buffer and a bottom-plate flip-around sample-and-hold take
the level of Co at the end of the pixel and hold it for the ADC. The reset
level, its kTC noise and the previous pixel all cancel, and the gain is
Cin/Cf x Cc/(Cc+Co) x (1 - exp(-lambda_eff)).

Pins
----

The cell ``alfis`` (``spice/alfis.spice``) holds the channel and its phase
generator.

========================== ========= ==================================================================
Pin                        Direction Function
========================== ========= ==================================================================
``vdd``, ``vss``           supply    1.71 to 1.89 V, 3.1 mA at tt
``clk``                    in        40 MHz clock, eight clocks a pixel
``rst_n``                  in        active-low reset of the phase generator
``t0_2`` to ``t0_0``       in        integration time t0 in clocks, 1 to 4 (0 reads as 1, above 4 as 4)
``trim[3]`` to ``trim[0]`` in        static tau0 trim code, higher codes give less gain
``ccd_in``                 in        CCD output, through the CCD's own source resistance
``out``                    out       held sample, for the ADC's 2 pF input
``ccd_reset``              out       CCD reset gate clock
``transfer``               out       CCD charge transfer clock
``adc_strobe``             out       ADC sampling strobe, in the middle of the hold
========================== ========= ==================================================================

The t0 code is registered at the start of a pixel and takes effect in the
next pixel. The trim code is static, so you set it once after power-up.

Phase timing
------------

A pixel is 200 ns, in 16 half-clock steps of 12.5 ns numbered from 0. N is
the t0 code in clocks, so t0 = 25N ns runs from the rising edge of
``transfer`` to the falling edge of ``integrate``.

=============== ================ ====================================================================
Phase           Half-steps       Action
=============== ================ ====================================================================
``restore``     1 to 12 - 2N     resets the preamplifier's Cf
``ccd_reset``   1                resets the CCD's sense node
``clamp``       3 to 14 - 2N     holds X at vref and resets Co, both released on one edge
``transfer``    16 - 2N          moves the charge onto the sense node (the video step)
``integrate``   14 - 2N to 15    the S/H tracks the buffer while R0 charges Co
``hold``        1 to 12 - 2N     the S/H holds ``out`` for the ADC
``adc_strobe``  12 - 2N          the ADC samples ``out``
=============== ================ ====================================================================

Restore overlaps the clamp, and tracking starts in the clamp's last
half-step. Every other pair of phases is at least 12.5 ns apart. The
phase generator is synthesisable SystemVerilog (``rtl/phase_gen.sv``). In
the kit's stock OpenROAD flow on sky130hd it routes with no DRC or antenna
violation and has 1.697 ns of setup slack and 0.247 ns of hold slack at the
slow and fast Liberty corners with a 5 % derate (phase_flow).

Operation in each t0 mode
-------------------------

The step reaches the filter td after the edge of ``transfer``, so the
effective lambda is lambda_eff = (t0 - td)/tau0. Mode 2 gives a gain of 1.0
at the mid trim code and is the mode the trim and the noise limit are
written for. The other modes trade gain against noise as the table shows.
The figures are from ``make records`` (the lambda sweep, extracted core
for the transistor runs).

========== ====== ===== ======= ====== ======= ====== ========== ===============
t0, clocks t0, ns tt    ss_cold ss_hot ff_cold ff_hot Gain at tt Noise at tt, uV
========== ====== ===== ======= ====== ======= ====== ========== ===============
1          25     0.347 0.237   0.219  0.519   0.483  0.484      245
2          50     0.954 0.733   0.704  1.291   1.230  1.000      128
3          75     1.561 1.229   1.190  2.064   1.977  1.291      103
4          100    2.168 1.725   1.676  2.836   2.724  1.453      94
========== ====== ===== ======= ====== ======= ====== ========== ===============

The five corner columns give lambda_eff. Its values are the model's, from
td and tau0 of the block runs at each corner and code 8 (td 10.7 ns and tau0 41.2 ns at tt, 13.0 to 13.7 ns
and 50.4 to 51.5 ns at ss, 8.2 to 8.9 ns and 32.4 to 33.5 ns at ff). The
gains are the transistor channel's, and the noise is the noise bench's
estimate at each mode's lambda_eff and transient gain. The trim brings the
gain at ss and ff back to 1.0 in mode 2 (trim).

The model follows the transistors within 1 % in modes 2 to 4 at every
corner, and reads low in mode 1. The table gives the model's gain error
against the transistors in percent.

========== ===== ======= ====== ======= ======
t0, clocks tt    ss_cold ss_hot ff_cold ff_hot
========== ===== ======= ====== ======= ======
1          -4.05 -7.91   -9.08  -1.85   -2.11
2          -0.30 -0.57   -0.62  -0.34   -0.43
3          -0.33 -0.18   -0.17  -0.58   -0.62
4          -0.53 -0.35   -0.33  -0.70   -0.71
========== ===== ======= ====== ======= ======

Use mode 1 with the transistor figures above, not the model's.

The ideal ratios of the gain in modes 1, 3 and 4 to mode 2 (0.623, 1.229
and 1.368 for t0/tau0 = 0.5, 1, 1.5 and 2) do not hold, because td takes a
fixed 10.7 ns out of every t0.

.. image:: lambda.png

The lambda plot also holds the model's gain and noise as tau0 is swept at
t0 = 4 clocks, beside the shapes of Table I of Wey and Guggenbuehl for
white and 1/f noise at a fixed t0, scaled to the model at lambda = 1. Table
I puts the least white noise per unit of signal at small lambda and the
design centre near 1, because its noise enters ahead of the filter. In
this channel the hold, sample and clamp terms come after the filter or
scale with the signal, so the model's input noise falls as lambda grows,
from 124 uV at lambda = 1 to 85 uV at lambda = 4 (SNR 70.2 to 73.5 dB for a
400 mV step, model at tt). The model's noise terms were estimated at the
trim code's tau0 and follow lambda by their laws alone, so the swept curve
leaves out the bandwidth that a white input density would bring. Along t0,
in the four modes, the model's noise is within 3.5 % of the noise bench in
modes 2 to 4 and 4 to 12 % above it in mode 1, where its gain reads low.

Results
-------

The figures below are from ``signoff run signoff/alfis.toml`` at the five
corners of the specification, with the CDS core simulated from its
extracted layout and the other blocks from their schematics. The model's
rows compare the model with the same extracted channel, and the phase
generator's rows come from Icarus and from the stock flow. The gain at the
corner temperature at ss_hot and ss_cold is from ``signoff sim
signoff/alfis.toml trim`` at those corners, because the whole run's trim
bench at ss timed out on a loaded machine. Noise is an estimate from .noise
of the clocked channel's switch-phase networks, referred by the transient
gain, and not a transient noise run.

==================================================== ============ ========== ========== ========== ========== ========== ================
Row                                                  Limit        tt         ss_cold    ss_hot     ff_cold    ff_hot     Bench
==================================================== ============ ========== ========== ========== ========== ========== ================
Supply, V, and temperature, C                                     1.8, 27    1.71, 0    1.71, 70   1.89, 0    1.89, 70
Gain at code 8, untrimmed                            0.75 to 1.25 0.999      0.847      0.824      1.179      1.149      channel
Offset before trim, mV                               reported     -20.5      -13.8      -16.6      -24.6      -37.6      channel
Trim code picked at 27 C                                          8          1          1          14         14         trim
Gain error after trim at 27 C, %                     +/-1         -0.06      -0.18      -0.18      +0.12      +0.12      trim
Gain error at the corner temperature, %              +/-3         -0.06      +0.63      -1.73      +1.11      -1.92      trim
Input-referred noise at lambda = 1, uV rms           200          127.6      113.2      132.2      126.8      153.0      noise
Reset-step rejection, dB                             40           80         80         80         80         80         reset_step
Crosstalk at t0 = 1 clock, %                         +/-0.2       -0.020     -0.031     -0.011     -0.021     -0.016     crosstalk_n1
Crosstalk at t0 = 2 clocks, %                        +/-0.2       -0.007     -0.012     -0.005     -0.010     -0.009     crosstalk
Crosstalk at t0 = 4 clocks, %                        +/-0.2       +0.025     +0.017     +0.028     +0.007     +0.028     crosstalk_n4
INL, 16 levels over 0 to 400 mV, %                   0.1          0.038      0.030      0.061      0.011      0.021      inl
INL at t0 = 4 clocks, 0 to 292 mV, %                 0.1          0.026      0.079      0.042      0.010      0.027      inl_n4
Preamplifier phase margin, degrees                   55           66.8       68.5       70.9       62.9       67.8       preamp_loop
Buffer phase margin, degrees                         55           64.8       66.8       67.9       61.5       63.7       buffer_loop
S/H phase margin, degrees                            55           66.9       67.8       68.2       65.2       70.4       sample_hold_loop
Margin of the local loops, degrees                   55           67.9       61.9       70.3       67.5       75.3       local_loops
Bias start-up, current ratio                         0.95 to 1.05 0.997      0.985      0.985      1.000      1.000      bias_startup
==================================================== ============ ========== ========== ========== ========== ========== ================

============================================================ ============== ================ ============
Row, at tt only                                              Limit          Figure           Bench
============================================================ ============== ================ ============
Gain at code 8, untrimmed                                    0.95 to 1.05   0.999            channel
Gain error after trim, six mismatch samples, %               +/-1           -0.30 to +0.50   trim
Supply power, mW                                             6              5.61             power
Model gain against the transistors, %                        +/-1           -0.30            model
Model gain                                                   0.95 to 1.05   0.997            model
Phase bench failures, around the model                       0              0                phase_bench
Unknown outputs after reset                                  0              0                phase_reset
Routed phase generator, setup slack at slow and fast, ns     0              1.697            phase_flow
Routed phase generator, hold slack at slow and fast, ns      0              0.247            phase_flow
Routed phase generator, DRC and antenna violations           0              0                phase_flow
============================================================ ============== ================ ============

``signoff run signoff/cds_core.toml`` judges the drawn core on its own: DRC
with zero errors, LVS matched, and an INL of the extracted core of 0.047 to
0.089 % (at most 0.1 %).

.. image:: cds_core_layout.png

The drawn core holds Cc and Co in one common-centroid MIM array with
dummies, the R0 units in common centroid inside a ring of dummies, the tap
switches in their isolated p-well with the decoder, and the buffer OTA. It
covers 59,412 um2.

.. image:: transfer.png

The transfer plot is the model's, over 256 levels at tt. The model reads
0.065 to 0.087 % of INL over the five corners against 0.011 to 0.061 % for
the transistors over 16 levels, because its preamplifier cubic comes from
static steps (below).

Error budget
------------

The gain is trimmed at 27 C, so what is left is the trim's quantisation,
the drift to the corner temperature, mismatch and the lag of the tracking
stages.

=========================================== ====================== ===================================
Gain term                                   Size                   Source
=========================================== ====================== ===================================
Quantisation at the process corners         -0.18 to +0.12 %       trim, extracted core
Quantisation, a die between two codes       up to 1.1 to 1.8 %     production trim table below
Temperature, 0 to 70 C with the 27 C code   -1.92 to +1.11 %       trim, extracted core
Mismatch, six samples at tt                 -0.30 to +0.50 %       trim, extracted core
Tracking lag of the buffer and the S/H      -0.29 to -0.41 %       model parameters, extracted core
Crosstalk from the previous pixel           -0.031 to +0.028 %     crosstalk benches, extracted core
=========================================== ====================== ===================================

The noise terms are input-referred and referred by the transient gain
(noise bench, .noise estimate, extracted core). They add as squares.

=============== ===== ====== ===============================================
Noise term      tt    ff_hot What it is
=============== ===== ====== ===============================================
restore         3.3   3.5    restore switch noise left on Cf at the clamp's release
clamp           43.2  56.1   preamplifier and clamp switch, sampled on Cc as the clamp opens
co_reset        32.2  36.0   Co reset switch and vref, sampled on Co
integrate       79.4  92.8   R0, the preamplifier and the buffer while Co integrates
sample          43.5  50.7   buffer and S/H input network, sampled on Cs
hold            67.6  79.9   S/H amplifier into the ADC
reference       18.3  25.2   the bias cell's share of every network
flicker         17.3  27.4   buffer and S/H noise below 100 kHz, which the CDS does not cancel
total           127.6 153.0  limit 200 uV rms
=============== ===== ====== ===============================================

.. image:: noise_terms.png

The linearity terms do not add. The preamplifier and the core bend in
opposite directions, so the channel reads less than either block alone.

=============================================== ================ ===================================
INL term, endpoint line, % of full scale        Size             Source
=============================================== ================ ===================================
Preamplifier, static cubic over 0 to 400 mV     0.079 % at tt    model parameters, schematic
Buffer and S/H tracking, static cubic           0.002 % at tt    model parameters, extracted core
CDS core alone                                  0.047 to 0.089 % core_inl, extracted core
Channel, 16 levels                              0.011 to 0.061 % inl, extracted core
Model, 256 levels                               0.065 to 0.087 %        lambda sweep, model
=============================================== ================ ===================================


Production trim
---------------

Trim one die at 27 C and nominal supply:

1. Set the trim code to 8 and t0 to 2 clocks.
2. Measure the gain from two or more video levels between 0 and 400 mV.
3. Look the gain up in the table below and set that code.

The table is computed from the channel's gain at every code at ss, tt and
ff at 27 C (``make records``, extracted core). A die between two process
corners takes the ratio between codes from the corners on either side. The
residual is the largest gain error that a die can keep inside its row of
the table. The two end rows are open outward, so a die beyond them keeps a
larger error.

============ ==================== ==========
Code         Gain at code 8       Residual, %
============ ==================== ==========
0            below 0.8401,        0.88
1            0.8401 to 0.8572,    0.88
2            0.8572 to 0.8779,    1.23
3            0.8779 to 0.9020,    1.23
4            0.9020 to 0.9252,    1.18
5            0.9252 to 0.9475,    1.13
6            0.9475 to 0.9691,    1.09
7            0.9691 to 0.9898,    1.05
8            0.9898 to 1.0130,    1.30
9            1.0130 to 1.0384,    1.30
10           1.0384 to 1.0626,    1.25
11           1.0626 to 1.0856,    1.20
12           1.0856 to 1.1075,    1.15
13           1.1075 to 1.1310,    1.33
14           1.1310 to 1.1557,    1.33
15           1.1557 to inf,       1.28
============ ==================== ==========

The code-8 gains at the corners, 0.8321 at ss, 0.9945 at tt and 1.1668 at
ff, fall on codes 0, 8 and 15, where they read +0.06, -0.55 and -0.09 %
(trim table runs, extracted core). Each code moves the gain by 1.8 to
3.8 % at ss, 1.5 to 3.2 % at tt and 1.1 to 2.6 % at ff, so a die
between the corners keeps up to 1.33 %. The gain_trim row judges the
three corners only.

The 16 codes of four pins must span a code-8 gain ratio of 1.40 over the
kit's spread, which in 15 equal steps would be 2.3 % each and leave 1.1 %
halfway. Each tap sits after a whole number of R0 units, and one unit
moves the gain by 0.86 % at ss near code 0 and 0.49 % at ff near code 15,
so the steps cannot be made equal at every corner. The taps were chosen
from the trim table runs of the previous list to minimise the largest
step that a die meets at its own code, within the lanes of the drawn
string. A list that put tt nearer 1.0 needed a step of 7 units at the fast
end or a metal 2 crossing in the string.

Model
-----

``model/alfis_model.sv`` is a real-number model of the channel for the
sensor chip's simulations. It instantiates ``phase_gen`` and has the pins of
the cell, with ``ccd_in`` and ``out`` as reals. It reads its parameters from
the file given by ``+model_parameters=PATH``, which the model bench writes at
each corner from block runs of the preamplifier step, the core step at the
trim code, the S/H transfer and the noise estimate. ``+model_noise=1`` adds
each noise term as a Gaussian draw for each pixel, seeded by
``+model_seed=N``.

============================================= ========================================================
Parameter                                     Meaning
============================================= ========================================================
``vref``                                      reference level of X, Y and the output, V
``cin_cf``                                    preamplifier capacitor ratio
``preamp_error``                              loss of gain from the preamplifier's finite loop gain
``preamp_k2``, ``preamp_k3``                  preamplifier's square and cube terms, 1/V and 1/V2
``td_ns``                                     delay of the step before the filter, ns
``share``                                     charge share of Co, about Cc/(Cc+Co) with the parasitics
``tau0_ns_C``                                 filter time constant at trim code C, ns
``buffer_gain``, ``buffer_k2``, ``buffer_k3`` buffer and S/H tracking transfer
``hold_gain``, ``out_offset``                 S/H hold transfer and output offset, V
``noise_lambda``                              lambda at which the noise terms are given
``noise_TERM``                                output rms of each noise term, V
============================================= ========================================================

At tt the model bench reads a model gain of 0.9967 against 0.9996 for the
transistors on the same ten pixels, an error of -0.30 % (model, at most 1 %).
