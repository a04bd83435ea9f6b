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
``out``                    out       held sample, specified into a 2 pF capacitor that stays
                                     connected; an ADC that switches onto ``out`` a sampling
                                     capacitor holding its previous sample fails the crosstalk
                                     limit (no bench runs such an ADC)
``ccd_reset``              out       CCD reset gate clock
``transfer``               out       CCD charge transfer clock
``adc_strobe``             out       ADC sampling strobe, the last half-step of the hold: the
                                     ADC samples ``out`` at its rising edge, since it falls
                                     with hold
========================== ========= ==================================================================

The t0 code is registered at the start of a pixel and takes effect in the
next pixel. The trim code is static, so you set it once after power-up. The
output is valid only once four filters have settled. The bias cell's
filters on vcm_pre, vcm_sh and the vref follower's input are each a
res_high_po of 0.35 by 998.5 um, about 1.0 MOhm, into eleven 30 by 30 um
MIM units, about 20 pF: a time constant of 19.9 us at typical and up to
27 us with resistors and capacitors high and fast FETs at 70 C (the kit
narrows the poly at its fast corner). The preamplifier's filter from
vcm_pre to vcm_f is a res_high_po of 0.35 by 4,000 um, about 4.0 MOhm, into
three pfet MOS capacitors of 40 by 20 um, at most 6.5 pF each (the gate
oxide's capacitance; in accumulation they hold less). It charges through
the vcm_pre filter, so the slower of the pair's two time constants is at
most 105 us at typical and 127 us in that worst case. These figures are
worked from the parameters of the kit's models that the benches load, not
simulated. Wait 1.3 ms after the supply is up, ten of the longest time
constants, before you use ``out`` or measure the gain for the trim.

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
``adc_strobe``  12 - 2N          the last half-step of the hold: the ADC samples ``out`` at
                                 its rising edge, since it falls with hold
=============== ================ ====================================================================

Restore overlaps the clamp, and tracking starts in the clamp's last
half-step. Every other pair of phases is at least 12.5 ns apart. The
phase generator is synthesisable SystemVerilog (``rtl/phase_gen.sv``). In
the kit's stock OpenROAD flow on sky130hd it routes with no DRC or antenna
violation and has 1.697 ns of setup slack and 0.247 ns of hold slack at the
slow and fast Liberty corners with a 5 % derate (phase_flow).

Operation in each t0 mode
-------------------------

The step reaches the filter td after the rising edge of ``transfer``, so
the effective lambda is lambda_eff = (t0 - td)/tau0, and one law gives the
gain in every mode, A (1 - exp(-lambda_eff)). Mode 2 gives a gain of 1.0 at
the trim code and is the mode the trim and the noise limit are written for.
The other modes trade gain against noise as the table shows. The figures
are from the lambda sweep record (``make records``) at code 8, with the CDS
core simulated from its extracted layout in every transistor run. The tt
columns of this section's tables are from the record at tt (``signoff sim
benches/records.toml lambda_sweep --corner tt``), run on the noise and
model benches of commit 623eb9f before it was committed, with code 14 at
112 units of R0, and not run again. The other corners' columns are from the
record on the previous drawing of the core, with code 8 on 80 units of R0,
which left the buffer out of the noise, and were not run again.

========== ====== ===== ======= ====== ======= ====== ========== ===============
t0, clocks t0, ns tt    ss_cold ss_hot ff_cold ff_hot Gain at tt Noise at tt, uV
========== ====== ===== ======= ====== ======= ====== ========== ===============
1          25     0.342 0.242   0.225  0.504   0.470  0.480      304
2          50     0.914 0.702   0.673  1.246   1.187  0.995      154
3          75     1.486 1.162   1.122  1.988   1.905  1.289      123
4          100    2.059 1.622   1.570  2.730   2.622  1.453      111
========== ====== ===== ======= ====== ======= ====== ========== ===============

The five corner columns give lambda_eff, from td and tau0 of the model's
block runs (below). The gains are the transistor channel's. The noise is
the noise bench's .noise estimate at each mode's lambda_eff, referred by
that mode's transient gain. The trim brings the gain at ss and ff back to
1.0 in mode 2 (trim).

The model bench fits td, tau0 and the window gain of the step run at the
four instants where t0 of 1 to 4 clocks samples the step, each moved on by
the S/H's sampling delay from the model bench's channel run. At tt the
four transistor gains above fit A (1 - exp(-(t0 - td)/tau0)) within
0.055 % with A 1.668, td 10.13 ns and tau0 43.88 ns (a fit in Python to
the record's four gains), and the block runs give td 10.07 ns and tau0
43.68 ns.

====================== ====== ======= ====== ======= ======
Block runs, code 8     tt     ss_cold ss_hot ff_cold ff_hot
====================== ====== ======= ====== ======= ======
td, ns                 10.07  11.87   12.47  8.00    8.64
tau0, ns               43.68  54.35   55.73  33.71   34.84
window gain            1.0119 1.0192  1.0210 1.0070  1.0071
S/H sampling delay, ns 0.21   0.26    0.26   0.18    0.18
====================== ====== ======= ====== ======= ======

The model follows the transistors within 1 % in every mode at every
corner. The table gives the model's gain error against the transistor
channel on the same 16 levels, in percent.

========== ===== ======= ====== ======= ======
t0, clocks tt    ss_cold ss_hot ff_cold ff_hot
========== ===== ======= ====== ======= ======
1          +0.12 +0.32   +0.36  -0.07   -0.10
2          -0.11 +0.01   +0.08  -0.27   -0.34
3          -0.34 -0.27   -0.27  -0.46   -0.51
4          -0.34 -0.26   -0.22  -0.40   -0.46
========== ===== ======= ====== ======= ======

The ideal ratios of the gain in modes 1, 3 and 4 to mode 2 (0.623, 1.229
and 1.368 for t0/tau0 = 0.5, 1, 1.5 and 2) do not hold, because td takes
about 10 ns out of every t0 at tt.

.. image:: lambda.png

The model carries each noise term with its own law in lambda and tau0
(Model, below). The lambda plot holds the model's noise as tau0 is swept at
t0 = 4 clocks, with every term on and with only the term ahead of the
filter, beside the white-noise law of Table I of Wey and Guggenbuehl at a
fixed t0 (equivalent input noise as the root of lambda (1 + exp(-lambda))
/ (1 - exp(-lambda))), scaled at lambda = 1. The term ahead of the filter
is the preamplifier's white noise, whose variance on Co goes as
(1 - exp(-2 lambda))/tau0. At a fixed t0 that law is Table I's, so the
record's check of the term alone against Table I (within 0.001 % from
lambda = 0.5 to 2 at every corner) tests the model's arithmetic, not the
channel. With every term on, the model's input
noise falls as lambda grows, from 223 uV at lambda = 0.5 through 145 uV
at 1 to 112 uV at 2 (SNR 65.1, 68.8 and 71.1 dB for a 400 mV step,
model at tt). Table I puts the least white noise per unit of signal at
small lambda, but in this channel the hold, sample and clamp terms come
after the filter or scale with the signal, and R0's own noise charges Co
towards kT/C whatever tau0 is.

In the four modes and at codes 0 and 15, the whole model is within 1.3 %
of the noise bench's estimate at every corner. The noise of the clocked
channel is an estimate from .noise of its switch-phase networks, not a
transient noise run, and so is every noise figure of the model, whose
terms are taken from that estimate.

========================================================= ======= ======= ======= ======= =======
Noise, model against noise bench, %                       tt      ss_cold ss_hot  ff_cold ff_hot
========================================================= ======= ======= ======= ======= =======
t0 = 1 clock, code 8                                      -0.17   -0.36   -0.45   -0.04   -0.13
t0 = 2 clocks, code 8                                     +0.11   -0.01   -0.08   +0.27   +0.34
t0 = 3 clocks, code 8                                     +0.20   +0.06   +0.09   +0.27   +0.38
t0 = 4 clocks, code 8                                     +0.10   -0.12   -0.10   +0.11   +0.26
t0 = 2 clocks, code 0                                     +1.29   +1.12   +1.05   +1.13   +1.22
t0 = 2 clocks, code 15                                    +0.61   +0.43   +0.32   +0.35   +0.32
term ahead of the filter against Table I, lambda 0.5 to 2 -0.0001 -0.0002 -0.0001 -0.0001 -0.0002
========================================================= ======= ======= ======= ======= =======

Results
-------

The figures below are from ``signoff run signoff/alfis.toml`` at the five
corners of the specification, in the clean-clone run of ``.ci/run`` of
commit 912859f, with the CDS core simulated from its extracted layout
and the other blocks from their schematics. The model's rows compare the
model with the same extracted channel, and the phase generator's rows come
from Icarus and from the stock flow. The pixel rows (reset step,
crosstalk, INL, hold settling, supply rejection and power) run at the
process corner's trim code, 1 at ss, 8 at tt and 14 at ff, which is the
code that the trim search picks at every corner. Noise is an estimate
from .noise of the clocked channel's switch-phase networks, referred by
the transient gain, and not a transient noise run. Supply rejection misses
its 40 dB and stands in ``signoff/pending``. Hold settling is the plan's
figure (0.02 %), not a row, and ss misses it.

==================================================== ============ ========== ========== ========== ========== ========== ================
Row                                                  Limit        tt         ss_cold    ss_hot     ff_cold    ff_hot     Bench
==================================================== ============ ========== ========== ========== ========== ========== ================
Supply, V, and temperature, C                                     1.8, 27    1.71, 0    1.71, 70   1.89, 0    1.89, 70   
Gain at code 8, untrimmed                            0.75 to 1.25 0.995      0.841      0.818      1.177      1.147      channel
Offset before trim, mV                               reported     -20.1      -13.2      -16.1      -24.4      -37.4      channel
Trim code picked at 27 C                                          8          1          1          14         14         trim
Trim code less the process corner's code             0            0          0          0          0          0          trim
Gain error after trim at 27 C, %                     +/-1         -0.45      -0.47      -0.47      +0.81      +0.81      trim
Gain error at the corner temperature, %              +/-3         -0.45      +0.34      -2.04      +1.81      -1.23      trim
Input-referred noise at lambda = 1, uV rms           200          154.3      135.3      157.4      153.5      182.5      noise
Reset-step rejection, dB                             40           80         75.8       80         80         80         reset_step
Crosstalk at t0 = 1 clock, %                         +/-0.2       -0.018     -0.038     -0.018     -0.021     -0.016     t0_stream
Crosstalk at t0 = 2 clocks, %                        +/-0.2       -0.006     -0.020     -0.014     -0.010     -0.009     crosstalk
Crosstalk at t0 = 4 clocks, %                        +/-0.2       +0.026     +0.032     +0.058     +0.007     +0.029     t0_stream
INL, 16 levels over 0 to 400 mV, %                   0.1          0.034      0.055      0.091      0.020      0.035      inl
INL at t0 = 4 clocks, 0 to 292 mV, %                 0.1          0.026      0.073      0.058      0.016      0.029      t0_stream
Hold settling at t0 = 4 clocks, %                    (0.02)       +0.009     -0.128     -0.058     -0.001     -0.001     t0_stream
Supply rejection, 10 mV at 1.37 MHz, dB              40           27.1       25.5       25.3       29.3       27.2       supply_rejection
Preamplifier phase margin, degrees                   55           66.8       68.5       70.9       62.9       67.8       preamp_loop
Buffer phase margin, degrees                         55           62.6       64.3       65.6       59.5       61.9       buffer_loop
S/H phase margin, degrees                            55           66.9       67.8       68.2       65.2       70.4       sample_hold_loop
Margin of the local loops, degrees                   55           67.9       61.8       70.3       67.5       75.3       local_loops
Bias start-up, current ratio                         0.95 to 1.05 0.997      0.984      0.987      1.000      1.000      bias_startup
==================================================== ============ ========== ========== ========== ========== ========== ================

============================================================ ============== ================ ============
Row, at tt only                                              Limit          Figure           Bench
============================================================ ============== ================ ============
Gain at code 8, untrimmed                                    0.95 to 1.05   0.995            channel
Gain error after trim, six mismatch samples, %               +/-1           -0.70 to -0.18   trim
Supply power, mW                                             6              5.61             power
Model gain against the transistors, %                        +/-1           -0.11            model
Model gain                                                   0.95 to 1.05   0.995            model
Phase bench failures, around the model                       0              0                phase_bench
Unknown outputs after reset                                  0              0                phase_reset
Routed phase generator, setup slack at slow and fast, ns     0              1.697            phase_flow
Routed phase generator, hold slack at slow and fast, ns      0              0.247            phase_flow
Routed phase generator, DRC and antenna violations           0              0                phase_flow
============================================================ ============== ================ ============

``signoff run signoff/cds_core.toml`` judges the drawn core on its own: DRC
with zero errors, LVS matched, and an INL of the extracted core of 0.049 to
0.090 % (at most 0.1 %).

.. image:: cds_core_layout.png

The drawn core holds Cc and Co in one common-centroid MIM array with
dummies, the R0 units in common centroid inside a ring of dummies, the tap
switches in their isolated p-well with the decoder, and the buffer OTA. It
covers 59,412 um2.

.. image:: transfer.png

The transfer plot is the model's, over 256 levels at tt, with the 16 levels
of the transistor channel that its bow is taken from (lambda sweep
record). Over the five corners the model reads 0.011 to 0.065 % of INL over
256 levels, against 0.011 to 0.066 % for the transistors on 16 levels in the
same record (Model, below).

Error budget
------------

The gain is trimmed at 27 C, so what is left is the trim's quantisation,
the drift to the corner temperature, mismatch and the lag of the tracking
stages. The quantisation at the corners, temperature, mismatch and
crosstalk terms are from the clean-clone run of 912859f. The tracking lag
is the model's buffer_gain from the block runs of the first datasheet, on
an earlier drawing of the core, and was not taken again.

=========================================== ====================== ===================================
Gain term                                   Size                   Source
=========================================== ====================== ===================================
Quantisation at the process corners         -0.47 to +0.81 %       trim, extracted core
Quantisation, a die between two codes       up to 1.07 to 1.64 %   production trim table below
Temperature, 0 to 70 C with the 27 C code   -2.04 to +1.81 %       trim, extracted core
Mismatch, six samples at tt                 -0.25 to +0.28 %       trim, extracted core
Tracking lag of the buffer and the S/H      -0.29 to -0.41 %       buffer_gain of an earlier drawing
Crosstalk from the previous pixel           -0.038 to +0.058 %     crosstalk benches, extracted core
=========================================== ====================== ===================================

The noise terms are input-referred and referred by the transient gain
(noise bench in the clean-clone run of 912859f, .noise estimate, extracted
core). They add as squares.

=============== ===== ====== ===============================================
Noise term      tt    ff_hot What it is
=============== ===== ====== ===============================================
restore         3.3   3.5    restore switch noise left on Cf at the clamp's release
clamp           43.2  56.3   preamplifier and clamp switch, sampled on Cc as the clamp opens
co_reset        32.3  35.9   Co reset switch and vref, sampled on Co
integrate       80.3  93.2   R0, the preamplifier and the buffer while Co integrates
sample          95.3  111.2  buffer and S/H input network, sampled on Cs
hold            67.8  79.3   S/H amplifier into the ADC
reference       18.6  25.4   the bias cell's share of every network above 100 kHz
flicker         19.8  29.3   buffer and S/H noise below 100 kHz, which the CDS does not cancel
total           154.3 182.5  limit 200 uV rms
=============== ===== ====== ===============================================

The sample term is led by the buffer's own devices, its zero resistor RZ
and the source resistors R9 and R10 of its input stage, which give 35.0,
24.0 and 17.4 uV at tt of its 95.3 uV.

vref's noise below 100 kHz is not counted. X and Y both leave the clamp at
vref, and nothing after them subtracts it, so it moves the held samples of
many pixels together. From 1 Hz to 100 kHz it reads 48.8 to 51.3 uV rms
at the vref pin over the five corners, led by the bias cell's core devices
MN1, MNF and MN2 (study decks run outside signoff: copies of the noise
bench's hold_low network from the clean-clone run of 623eb9f with the
output moved to vref, extracted core). Taken to the input at a gain of 1
and added as a square to the total, it would give 189.6 uV at ff_hot.

.. image:: noise_terms.png

The plot is from the lambda sweep record at tt.

The linearity terms do not add. The preamplifier and the core bend in
opposite directions, so the channel reads less than either block alone.

=============================================== ================ ===================================
INL term, endpoint line, % of full scale        Size             Source
=============================================== ================ ===================================
Preamplifier, static cubic over 0 to 400 mV     0.079 % at tt    static steps of the first model bench, schematic
Buffer and S/H tracking, static cubic           0.002 % at tt    static steps of the first model bench, extracted core
CDS core alone                                  0.049 to 0.090 % core_inl, extracted core
Channel, 16 levels                              0.020 to 0.091 % inl, extracted core
Model, 256 levels                               0.011 to 0.065 % lambda sweep, model
=============================================== ================ ===================================


Production trim
---------------

Trim one die at 27 C and nominal supply:

1. Set the trim code to 8 and t0 to 2 clocks.
2. Measure the gain from two or more video levels between 0 and 400 mV.
3. Look the gain up in the table below and set that code.

The table is computed from the channel's gain at every code at ss, tt and
ff at 27 C, each at its corner's own supply, 1.71 V at ss, 1.8 V at tt and
1.89 V at ff, not at the 1.8 V that you trim at (``make records``,
extracted core). A die between two process corners takes the ratio between
codes from the corners on either side. The residual is the largest gain
error that a die can keep inside its row of the table. The two end rows are
open outward, so a die beyond them keeps a larger error.

============ ==================== ==========
Code         Gain at code 8       Residual, %
============ ==================== ==========
0            below 0.8260,        1.35
1            0.8260 to 0.8509,    1.35
2            0.8509 to 0.8763,    1.30
3            0.8763 to 0.9007,    1.25
4            0.9007 to 0.9242,    1.20
5            0.9242 to 0.9469,    1.15
6            0.9469 to 0.9687,    1.11
7            0.9687 to 0.9897,    1.07
8            0.9897 to 1.0164,    1.64
9            1.0164 to 1.0480,    1.64
10           1.0480 to 1.0778,    1.55
11           1.0778 to 1.1058,    1.48
12           1.1058 to 1.1322,    1.41
13           1.1322 to 1.1523,    1.34
14           1.1523 to 1.1753,    1.51
15           1.1753 to inf,       1.51
============ ==================== ==========

The code-8 gains at the corners, 0.8334 at ss, 0.9955 at tt and 1.1672 at
ff, fall on codes 1, 8 and 14, where they read -0.47, -0.45 and +0.81 % at
those supplies (trim table runs, extracted core). Each code moves the gain
by 2.2 to 4.5 % at ss, 1.9 to 3.8 % at tt and 1.5 to 3.1 % at ff, so a die
between the corners keeps up to 1.64 %. The gain_trim row judges the three
corners only. The end codes hold a die whose resistors and capacitors lie
at the opposite end of their range from its FETs: it reads -0.07 % on code
15 (ss FETs, res and cap low) and +0.23 % on code 0 (ff FETs, res and cap
high), and -1.87 to +1.31 % at 0 and 70 C with that code (trim at the
crossings, extracted core, 1.8 V). A die of ff FETs with res and cap low
picks code 14 at 1.8 V (+0.44 %) and reads -0.02 % at 1.71 V and +0.81 %
at 1.89 V, 27 C, within the 1 % of gain_trim, and -2.45 % at 1.71 V and
70 C, within the +/-3 % of gain_temp (rows gain_trim_supply and
gain_temp_low_supply of ``make crossings``, extracted core).

The 16 codes of four pins must span a code-8 gain ratio of 1.45 from one
crossing to the other (1.191 and 0.821 in the crossing runs before the
string was redrawn), which in 15 equal steps would be 2.5 % each and leave
1.25 % halfway. Each tap sits after a whole number of R0 units, and one
unit moves the gain by 0.91 % at ss near code 1 and 0.51 % at ff near code
14, so the steps cannot be made equal at every corner. With ss, tt and ff
each on a tap, the 21 units from code 1 to code 8 fall in steps of 3 and
the 28 units from code 8 to code 14 in five steps of 5 and one of 3, and
code 15 sits 6 units past code 14; the three tapped columns of the drawn
string hold them. Code 14 sits where a die of ff FETs with res and cap low,
trimmed at 1.8 V, holds 1 % from 1.71 to 1.89 V at 27 C.

Model
-----

``model/alfis_model.sv`` is a real-number model of the channel for the
sensor chip's simulations. It instantiates ``phase_gen`` and has the pins of
the cell, with ``ccd_in`` and ``out`` as reals. It reads its parameters from
the file given by ``+model_parameters=PATH``, which the model bench writes at
each corner from block runs: the static step run (the preamplifier, the core
at the trim code and the S/H tracking), a channel run of the 16 levels from
0 to 400 mV at t0 = 2 clocks (the S/H transfer, the S/H's sampling delay and
the channel's own linearity) and the noise estimate. ``+model_noise=1`` adds
each noise term as a Gaussian draw for each pixel, seeded by
``+model_seed=N``.

The model delays the CCD input by td, takes the preamplifier step through
Cin/Cf and the channel's bow, and charges Co with tau0 from the release of
the clamp. The S/H samples Y at the falling edge of ``integrate`` and holds
it for the ADC.

============================================= ==============================================================
Parameter                                     Meaning
============================================= ==============================================================
``vref``                                      reference level of X, Y and the output, V
``cin_cf``                                    preamplifier capacitor ratio
``preamp_error``                              loss of gain from the preamplifier's finite loop gain
``edge_ns``                                   length of the CCD edge in the block runs, ns
``td_ns_C``                                   delay from the start of the CCD edge to the sampled step at code C, ns
``tau0_ns_C``                                 filter time constant at code C where t0 samples the step, ns
``window_gain_C``                             amplitude of that exponential over the settled step at code C
``share``                                     charge share of Co, about Cc/(Cc+Co) with the parasitics
``buffer_gain``                               buffer and S/H tracking gain
``hold_gain``, ``out_offset``                 S/H hold transfer and output offset, V
``inl_full_scale``, ``inl_0`` to ``inl_15``   input span of the 16 levels, V, and each level's deviation from the end-point line over the span
``noise_lambda``, ``noise_tau0_ns``           lambda and tau0 at which the noise terms are given
``noise_TERM``                                output rms of each noise term, V
============================================= ==============================================================

td, tau0 and the window gain are fitted together at the four instants where
t0 of 1 to 4 clocks samples the step, moved on by the S/H's sampling delay,
so that one law holds in every mode. The model delays ``ccd_in`` by
td - edge_ns/2, so that a linear CCD edge of that length is centred on the
block runs' own. Between the 16 levels the bow is interpolated, and beyond
them it follows the end segments. The model carries the channel's bow at
t0 = 2 clocks in every mode.

Each noise term keeps its own law in lambda and tau0. The terms are given
at the levels run's own lambda_eff (``noise_lambda``) and at the trim
code's tau0 (``noise_tau0_ns``), and the model scales each one from there.

=============== =============================================== =====================================
Term            Source                                          Output rms scales as
=============== =============================================== =====================================
``restore``     restore switch noise left on Cf                 1 - exp(-lambda)
``clamp``       preamplifier and clamp switch, sampled on Cc    1 - exp(-lambda)
``co_reset``    Co reset switch and vref, sampled on Co         exp(-lambda) + (1 - share)(1 - exp(-lambda))
``integrate``   white noise ahead of the filter (preamplifier)  root of (1 - exp(-2 lambda))/tau0
``filter``      R0's own string and tap switches                root of 1 - exp(-2 lambda)
``sample``      buffer and S/H input network, on Cs             fixed
``hold``        S/H amplifier into the ADC                      fixed
``reference``   the bias cell's share of every network          fixed
``flicker``     buffer and S/H noise below 100 kHz              fixed
=============== =============================================== =====================================

The model's linearity is the channel's own. The table compares the model
with the transistors on the same 16 levels from 0 to 400 mV at t0 = 2
clocks, and gives the model's INL over 256 levels (lambda sweep record,
model against the extracted core). The level difference is the model's
deviation from the end-point line less the transistors', in % of the
0.4 V output full scale. The kit's res_high_po model gives each unit of R0
a voltage coefficient, so the transistor figures include R0's own bend.

======================================= ======= ======= ======= ======= =======
INL at t0 = 2 clocks, %                 tt      ss_cold ss_hot  ff_cold ff_hot
======================================= ======= ======= ======= ======= =======
Transistors, 16 levels                  0.0344  0.0295  0.0657  0.0110  0.0212
Model, the same 16 levels               0.0340  0.0293  0.0651  0.0111  0.0213
Worst level difference, % of full scale -0.0004 -0.0003 -0.0005 -0.0002 -0.0003
Model, 256 levels                       0.0340  0.0293  0.0650  0.0111  0.0213
======================================= ======= ======= ======= ======= =======

The model bench runs the same block runs and levels at tt for the model_gain
and model_function rows. In the clean-clone run of 912859f it reads a model
gain of 0.99464 against 0.99575 for the transistors, an error of -0.11 %
(model against the extracted core, at most 1 %), and every level within
0.0004 % of full scale of the transistors'.
