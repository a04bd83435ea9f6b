Design notes
============

Each entry is a failure met while the channel, its model and its flow
were built, with its cause and the fix. Figures are from the schematic at the
typical corner unless an entry says otherwise.

Channel
-------

Mid-code gain of 0.88
   With R0 at 55 kOhm at code 8 the channel gain was 0.88. The video step
   reaches X about 4 ns late (2 kOhm into Cin, the preamplifier's settling)
   and X and Y carry about 0.4 pF of parasitics, so the effective lambda was
   0.83. The string was scaled to 45.7 kOhm at code 8, which brings lambda
   back to about 1 and the gain to 0.99.

Trim-switch junctions on Y
   Fifteen off 16 um switches hang their drains on Y, and their junction
   capacitance moves with the Y level. A study run with an ideal preamplifier
   gave 0.13 % INL from them alone. The switches now sit in an isolated
   p-well tied to ``buf_out``, which follows Y, so their junctions do not swing.
   The same study gave 0.002 %.

Preamplifier margin in restore
   During restore X floats, so Cc hardly loads the preamplifier and the loop
   crossed at 384 MHz with 55.0 degrees. A 0.25 pF MIM on the output brings
   it to 70 degrees at 269 MHz.

Floating nodes in small-signal runs
   In the clamp, integrate and hold phases the preamplifier's summing node,
   X, Y and the S/H top plate have no DC path, so ngspice found an operating
   point with the preamplifier output at the rail and reported a loop gain
   below 0.002. The loop bench adds a 1 GOhm noiseless resistor from each
   such node to the node that restores it, in a copy of the netlist. It sets
   the restored operating point and moves the loop gain only below about
   1 kHz.

Noise estimate at unrestored operating points
   The noise bench ran its three networks without those resistors, so its
   .noise listings came from operating points with the S/H amplifier near
   0 V and the preamplifier's summing node floating. It reported 266 uV. The
   noise bench now uses the same list of restored nodes (``decks::keepers``)
   as the loop bench, and the same design reads 347.8 uV (noise bench at tt,
   schematic).

Model bins
   ``nfet_01v8`` at L = 1 um with W = 4 um in two fingers stops ngspice with
   "Dsub is negative" (W = 6 um in three fingers fails on Vsat). The preamp's
   two such copies use one 4 um finger. Every width, length and finger count
   in the netlists was then run once at typical without a fatal error.

Benches and logic
-----------------

Bracketed names in XSPICE
   ``t0[2]`` as a node of an XSPICE bridge is read as a vector index. The
   phase generator's ports in ``spice/alfis.spice`` are ``t0_2`` to ``t0_0``.

d_cosim bit order and unknown inputs
   The first node of a d_cosim vector is its most significant bit, so the
   lists are written from bit 4 down. An ``adc_bridge`` with separate low and
   high thresholds passes X while the clock crosses between them, and Icarus
   counts 0 to X and X to 1 as two rising edges. Both thresholds are set to
   half the supply.

Abrupt random reset levels
   ``trrandom`` steps its value in one time step, and the channel run stopped
   with "timestep too small" at the first step. The reset levels are now drawn
   once per run with ``aunif`` and applied through a PWL source with 1 ns
   edges, so they still follow the run's seed.

Parameters in alterparam
   ``alterparam start = {vdd}`` failed because the expression is evaluated
   where ``vdd`` is not defined. The start-up bench switches a 0/1 factor
   instead.

Blocks
------

Preamplifier gain
   A plain folded cascode reached 53 dB. One-sided regulated-cascode boosters
   on the output branch give 73 to 88 dB over 0.45 to 1.35 V. Their level
   shifts do not track over corners yet (58.9 dB at the top of the swing at
   ss, 54.6 dB at the bottom at ff).

Preamplifier overshoot
   On a full-scale step a cascode cut off because the sinks (333 uA) were
   below the tail (480 uA). The sinks then carried 500 uA.

Crosstalk at t0 = 4 clocks
   With the 37.5 ns clamp of t0 = 4 a dark pixel after a full-scale one read
   -0.47 % (crosstalk_n4 at tt). Closing the clamp pulls Cc (10 pF) to vref
   through the preamplifier's closed-loop output resistance 1/(beta gm1),
   and the preamplifier output recovered with a time constant of about
   14 ns, read from pre_out in that run. The tail now carries 960 uA at the
   same input-pair width, so gm1 rises from 3.0 to 4.4 mS without loading
   the summing node, and the sinks carry 750 uA. Crosstalk at t0 = 4 reads
   -0.166 % and power 4.62 mW.

Preamplifier margin after the gm1 increase
   With gm1 at 4.4 mS the restore and integrate loops crossed at 366 MHz
   with 48.0 degrees (preamp_loop at tt). The output MIM grew from 0.25 to
   1.15 pF: 77.4 degrees at 170 MHz. It adds about a tenth to the 10 pF
   that the clamp settles.

Trim landing between codes
   One code is about 2 % of gain, so a shift of the untrimmed gain can put
   typical half a code off. While noise attempt 3 (below) was in the S/H,
   typical landed on code 7 at +0.95 % (trim at tt), and Cin was raised
   from W = 29.58 to 29.90 um. With the S/H restored, code 8 read +0.96 %
   and one mismatch sample passed 1 %. Cin is now W = 29.62 um: typical
   lands on code 8 at +0.065 % (0.03 codes) and the six mismatch samples
   within 0.23 %.

Buffer gain and drift
   A mirror-loaded first stage gave 56 dB and 1.5 mV of offset drift over
   0.25 to 0.75 V. A folded cascode with longer sinks gives 13.5 uV.

S/H input switch
   A 10 um NMOS input switch gave 0.049 % dynamic nonlinearity. A 20 um
   low-Vt transmission gate gives 0.026 %.

Bias core headroom
   With a regular ``pfet_01v8`` mirror the core settled with MN2 in triode,
   because that device needs about 1.3 V of gate drive at 10 uA. The mirror
   is low-Vt at L = 2 um.

Bias start-up
   A start-up fed from a filtered ladder tap took 16 us at 0 C. A
   capacitor-held PMOS kick that its own reset device turns off starts the
   core within 0.76 us of a 1 us ramp.

vref noise
   The follower's current source copied the core's noise onto vref
   (37 nV/rtHz at 1 MHz). An RC filter on its gates and a lower loop gain with
   120 pF of decoupling bring vref to 32 uV rms above 1 MHz.

Corners and noise rework
------------------------

Entries from the second stage, which retimed the phases and closed the
corners. Figures name their bench and corner and come from the schematic.

Tracking inside the clamp at ss
   With the revised phase table the S/H starts tracking 12.5 ns before the
   clamp and Co reset release, so the charge that the last held sample
   leaves on Cs lands on buf_out while Y is still held. The crosstalk at
   t0 = 4 clocks fell to 0.017 to 0.109 % over the corners, but the slower
   buffer and S/H at ss then read +0.278 % crosstalk at t0 = 2 (ss_hot),
   +0.600 % at t0 = 1 (crosstalk_n1 at ss_hot) and 0.296 % INL (inl at
   ss_hot). The buffer and S/H rework below takes these.

Ramping reset levels in the channel bench
   Each ``aunif`` parameter was drawn again at each of its two PWL points,
   so every pixel's reset level ramped by up to 20 mV. Each level is now
   drawn once into a parameter that a plain parameter copies, and a deck
   test runs the bench's own source lines and checks that each level is flat
   within its pixel. With flat levels and the new phases the gain at tt reads
   1.0003 (channel at tt).

Phase generator missing under d_cosim
   With its compiled model gone, d_cosim only warns. A test that takes the
   model away found that ngspice then either runs with every phase stuck low
   or hangs (12 of 20 runs of the phase generator alone hung). The pixel
   figures now fail when the strobe or transfer never rise, and a hung run
   ends on the bench's time-out, so neither case gives a figure.

Bias cell in the noise terms
   The noise bench had counted the bias cell's noise inside the clamp,
   Co reset and integrate terms, and left it out of the sample and hold
   terms, so vcm_sh never counted. It now prints the bias cell's share of
   every network as the reference term. Across Cs it counts only what the
   bias cell adds beyond its share at Y, because the same vref and vcm_pre
   noise reaches Cs through Y. The reference term read 49.1 uV (noise at
   tt), led by the 200 kOhm vcm_pre filter resistor and the vref follower's
   input device.

vref and common-mode filters
   The vcm_pre, vcm_sh and follower-input filters were 200 kOhm with
   11 pF, a corner near 70 kHz, so much of their resistors' noise sat above
   the 100 kHz where the estimate starts. They are now 1 MOhm with 20 pF.
   The vref follower's noise goes as its loop gain over its decoupling
   capacitance, so its loop gain fell from 16 to 8 and CD rose from 120 to
   180 pF. The reference term reads 22.7 uV at tt and 27.2 uV at ss_hot
   (noise), crosstalk at t0 = 4 reads 0.067 % at ss_hot (crosstalk_n4), and
   INL 0.060 % at tt (inl). The datasheet gives the wait for them to
   settle after power-up.

Held sample into Y through the bootstrapped wells
   When tracking starts, the charge that the last held sample leaves on Cs
   lands on buf_out, and buf_out's recovery couples into Y through the tap
   switches' p-wells and the Co reset switch's body, which sit on buf_out.
   A study deck that fed the S/H from an ideal copy of buf_out took the
   crosstalk at t0 = 1 clock at ss_hot from +0.73 mV to +0.02 mV, and the
   INL at ss_hot had the same cause. The S/H now sits its top plate on a
   local follower of vcm_sh (``ref``) in track and empties Cs for about
   3 ns as tracking starts, before the input switch closes, so buf_out sees
   the same kick after every pixel. Crosstalk reads within 0.033 % at every
   corner and t0 (crosstalk, crosstalk_n1, crosstalk_n4).

Slow local reference
   The first follower of vcm_sh recovered in 50 to 70 ns, and crosstalk at
   t0 = 1 clock read -0.31 % at ss_hot. A wider pair and a 150 uA tail
   bring it to -0.07 %. A pair near triode gave up to 90 mV of offset at
   ff_hot; a narrower pair brings it to 12 to 26 mV.

Buffer speed against noise
   A 5 pF Miller capacitor in the buffer lagged by about 7 ns and slewed,
   and INL read 7.9 % at ss_hot. The buffer keeps 1.2 pF with a 2 kOhm zero
   resistor, and the band limit of the tracking path moved to a 600 Ohm
   resistor into Cs. With 0.32 V of sink degeneration the buffer's fold
   node put its input pair in triode at a 0.25 V input (INL 2.3 % at
   ff_hot); 0.15 V and a shorter cascode diode clear it. Cascode
   compensation gave a negative margin, because the 20 uA cascode has only
   about 0.4 mS against 6 pF, so both amplifiers keep Miller compensation
   with a zero resistor.

NMOS noise in this kit
   The kit's models give NMOS devices a thermal noise factor of about 2.3
   (nfet_01v8) and 1.7 (lvt) against 0.65 to 0.8 for PMOS, so the S/H's
   NMOS output device led the hold term. Both amplifiers now have a PMOS
   output device with an NMOS sink.

Slewing S/H at t0 = 4 clocks
   A dark hold after a full-scale one was slew-limited to about 5 V/us and
   read 50 mV off at the ADC strobe at ss_hot, because the 140 uA sinks
   carried less than the 240 uA tail. The sinks now carry 180 uA and the
   mirror and cascodes are wider: about 14 V/us.

Dark hold at t0 = 4 clocks
   A new linearity deck at t0 = 4 clocks, where the ADC samples 37.5 ns into
   the hold, read 0.174 % at ss_hot and 0.211 % at ss_cold (inl_n4). Every
   hold starts from vcm_sh, so a dark hold must pull the output down by
   about 0.25 V through the S/H's NMOS sink, which ran out of headroom below
   about 0.3 V; crosstalk_n4 cannot see this. The sink is now twice as wide
   with half the degeneration (inl_n4 0.078 % at ss_hot). At ss_cold vref
   sat at 0.245 V, because the reference ladder divides the supply and the
   follower drops a cold Vgs, so the dark output was 0.224 V. The ladder's
   vref tap moved up by 45 mV (vref 0.35 V at tt, 0.29 V at ss_cold and
   0.41 V at ff_hot), and inl_n4 reads 0.093 % at ss_cold.

Noise at the trimmed code
   The noise bench referred every corner at the mid code, where the ss
   corners run with lambda near 0.75 and a gain near 0.75, so their
   estimate was the noise of an untrimmed channel. It now takes the code that
   the production trim picks at 27 C (the trim bench's own search), and runs
   the transient gain and every network at that code, so each corner is
   estimated at the lambda_eff that gives a gain of 1.0.

Preamplifier noise against the rules
   The clamp term was led by the booster's common-source device, the sinks
   and the cascode-bias diode (noise at tt). The input pair is now shorter
   (L = 0.35 um) with input cascodes of its own, so its gate load lowers
   beta less and booster noise no longer turns into output current at the
   fold node. The sinks are degenerated by 114 Ohm, which cuts their
   thermal and, more, their 1/f noise, and every bias line that reaches a
   signal node has its own RC filter, vcm_pre included. The clamp term went
   from 68.5 to 43.3 uV and the preamplifier's share of the integrate term
   from about 69 to 36 uV, and the input pair and sinks now lead (noise at
   tt, preamplifier alone on the earlier channel).

Booster set-points over corners
   The boosters' lvt level shifts moved the fold node by 0.28 V over the
   corners, so the sinks went into triode at ss_cold and the output cascode
   at ff_hot (study decks). Each booster's current is now set by a
   half-size replica from a supply divider, so the fold node follows it
   within about 50 mV. A slow N booster with 38 degrees of margin rang by
   about 200 mV after each step; a 0.7 pF shunt on the input (which slows
   the video edge through the 2 kOhm source), about 207 uA per output
   branch and a re-tuned booster clear it. Both boosters are now probed by
   the local_loops bench.

Restore left unsettled
   With a 1.5 to 2 pF input shunt, a longer restore switch and slow
   boosters, restore had not settled when it released, and crosstalk at
   t0 = 4 clocks read 0.35 % at ss_hot (crosstalk_n4). A 0.7 pF shunt, the
   0.42/0.3 restore switch and a light booster capacitor bring it to
   0.183 %.

Railed start under the bench's options
   Under ngspice's ``hsa`` behaviour the operating point of the channel
   decks starts with the summing node railed, because it has no DC path, and
   gmin stepping falls back to source stepping. The large input-cascode
   gates then kicked their 3 us bias filter, and INL read 0.446 % at ss_cold
   (inl). Shorter filters on vcc and vbn bring it to 0.227 % with the
   earlier S/H.

Phases at the operating point
   d_cosim shows zeros on its outputs until Icarus first runs, so the
   operating point of every channel deck was solved with restore and clamp
   open, the summing node railed, and the preamplifier's bias filters were
   kicked when reset closed them 2 ns later. The dark level then drifted by
   0.4 mV over the first 4 us, which tilted the endpoint line of the
   linearity decks (inl_n4 read 0.115 % at ss_cold). The d_cosim wrapper now
   sends restore and clamp inverted, and two XSPICE inverters in the deck
   turn them back, so the operating point is the reset state with every
   node on a DC path. The drift is gone and inl_n4 reads 0.096 % at
   ss_cold.

Filters on the shared bias line
   An RC filter at the entry of the shared ``bias`` line slowed the bias
   cell's start-up, and bias_startup read 0.77 at ss_cold. Each block
   filters the lines it derives from ``bias``, never the shared line.

Noise before the rework
   Before the rework of the blocks the estimate was 339.3 uV against the
   200 uV limit (noise at tt, from .noise, schematic). Its terms were clamp
   72.1, Co reset 37.2, integrate 113.9, sample 254.8 and hold 175.1 uV.
   The sample term was the CDS buffer's noise sampled on Cs, led by its
   fold sinks MN9 and MN10, its zero resistor and its input pair. The hold
   term was the S/H amplifier's own output noise into the ADC, led by the
   same devices of its OTA. Three attempts came first, each from the noise
   bench at tt:

   1. An RC filter (200 kOhm res_high_po into the 3.4 pF gate capacitors)
      between the preamplifier's bias diodes and its current-source gates.
   2. A 200 kOhm filter between the bias core's diode and the ``bias`` line
      that feeds every block. Attempts 1 and 2 together took the estimate
      from 347.8 to 343.8 uV (with the earlier preamplifier currents).
   3. The S/H top plate sampled onto vcm_sh through its 200 kOhm filter
      instead of the amplifier's own virtual ground. Each sample moved
      Cs x (change of level) of charge through the filter, so vcm_sh
      followed the signal history and INL read 0.28 % (inl at tt). A
      switch that opened the filter in hold gave 304 uV and INL 0.082 %,
      but reset-step rejection fell to 40.3 dB while vcm_sh and vcm_pre
      were still recovering (read from both nodes in a reset_step run).

   The rework above moved the filter of attempt 2 from the shared bias line
   into the lines each block derives, gave the top plate a local follower of
   vcm_sh, and brought the estimate to 113.2 to 153.0 uV over the corners
   (noise, extracted core).

Time step of the pixel decks
   With ngspice's default reltol and a 0.5 ns largest step, the held
   samples moved by up to 1 mV with the step, so INL read 0.198 % at ff_hot
   and the gain was 0.5 % off the 0.1 ns result (inl and trim at ff_hot).
   A 0.2 ns step alone did not fix it. Both configurations now set
   reltol=1e-4, and INL at ff_hot reads 0.033 % with the gain of the 0.1 ns
   run.

Trim span after the S/H rework
   The reworked buffer and S/H lowered the chain's gain by about 9 %, so
   code 8 read 0.884 at tt, ss fell 6.3 codes short of code 0
   (gain_trim -12.6 % at ss_cold) and ff landed on code 10 (trim at every
   corner, schematic). A fit of G = A (1 - exp(-k/u)), with u the units in
   the string, to three codes of each corner gives A between 1.558 and
   1.576 at ss, tt and ff, so the spread comes from R0 and the capacitors
   alone (k = 66, 91 and 123 units). A string of 130 units, with ss on
   code 1 (65 units), tt on code 8 (89) and ff on code 14 (123), landed
   -0.008, -0.004 and +0.037 codes from a tap at ss_cold, tt and ff_cold
   (trim, schematic). The drawn core moved the taps again (below).

Tracking lag in the S/H
   With the taps re-placed, code 8 gives ss a higher gain and a wider swing,
   and INL read 0.116 % at ss_hot (inl). Y is still settling when the S/H
   samples it, so the tracking current flows at the sample instant. Probes
   of a copy of the inl deck at ss_hot, run outside signoff and without its
   ngspice start-up file, put 0.28 mV of the bow in the bottom plate's lag
   behind buf_out and 0.26 mV in the top plate's lag behind ref, through the
   4 um top-plate switch MST. These split the bow between causes only; the
   figures below come from signoff. MST is now 16 um and the input transmission
   gate 40 um a side, and INL reads 0.052 % at ss_hot (inl), with noise
   149.9 uV at tt (noise) and crosstalk at t0 = 1 clock -0.037 % at ss_cold
   (crosstalk_n1), all on the schematic.

Drawn core
----------

Entries from drawing and extracting the CDS core (layout/cds_core.tcl).

Long gate filters
   The buffer's five 200 kOhm gate filters were single res_high_po bodies
   200 um long. For the layout each is now ten units of
   0.35 x 19.13 um in series, which read 199.97 kOhm against 199.95 kOhm at
   tt (a deck of the two alone).

Sink row tied only through the substrate
   LVS reported the vcnr diode of the buffer (mnb1) as reaching vss only
   through the substrate. The whole sink row, 17 guard rings, had no metal
   path to vss, because the buffer's wiring gave each well a body tie but
   left vss to the substrate. mnb1's source strap is now routed onto a vss
   track above the row and up to the metal 5 vss trunk, and LVS matches.

Dummy short in a part-filled row
   Reading the script showed that in a part-filled row of R0 units the metal
   1 that shorts the spare dummies started at the centre of the last used
   unit, which would have shorted that unit and tied the string to the dummy
   ring. The short now starts at the first spare unit. The earlier tap lists
   filled whole rows, so no drawn core had the fault.

Bridge edges in the pixel decks
   The XSPICE bridges of the phase generator see a clock or phase edge at
   the first time point after it, so an edge moves by up to one time step
   from pixel to pixel. Y is still settling when the S/H samples it, so
   each held sample moved by up to 1 mV. Two breakpoint sources 1 ps past
   each clock and phase edge now keep every detection at the same instant.
   Without them core_inl read 0.0999 % at ss_hot against 0.0874 % with
   them (extracted core), and after a small change of the buffer's zero
   resistor the channel's INL read 0.308 % at tt and 0.139 % at ff_cold,
   against 0.038 and 0.011 % with them (inl, extracted core). Every pixel
   deck now carries them in its harness.

Gain of the extracted core
   The extracted core lowers the channel's gain at code 8 from 1.000 to
   0.925 at tt (trim at tt, extracted core against the schematic). The
   extraction of the 150-unit string put 128 fF of wiring on Y beside Co
   and 185 fF on buf_out. Which of the two costs more gain was not
   separated. The taps were re-placed on the extracted channel in three
   rounds of trim at ss_cold, tt and ff_cold, because the gain at a given
   tap moves with the string's length. Shortening the string from 130 to
   108 units raised the gain at 81 units by 1.4 % at tt and at 62 units by
   3.4 % at ss_cold (trim decks run outside signoff with its start-up file,
   extracted core). The units past the selected tap hang on Y, which is the
   likely cause. That string had 115 units, with ss on code 1 (59
   units), tt on code 8 (79) and ff on code 14 (108). Core parasitics
   (below) splits the capacitance of the lane drawing.

Tap tracks between rows
   The earlier drawing routed each tap along a track in the gap between two
   rows of units, and a gap held five tracks. One tap list put six taps in
   one gap and the script stopped. The tap at code 2 moved from 61 to 62
   units. The present drawing takes every tap straight across to its slice.

Run time of the extracted core
   A channel deck with the extracted core takes two and a half times the
   CPU time of the schematic (59 s against 23 s for one trim deck at tt on
   one thread), because of its 2,300 coupling capacitors. KLU made the deck
   slower (32.6 s against 23.1 s, run outside signoff with ngspice's own
   threads), so the default solver stays.

Implant spacing at the clamp driver
   KLayout reported four nsdm.1 errors (n+ implant closer than 0.38 um) at
   the first inverter of the clamp driver, just above the Co reset switch.
   The n+ implant of the inverter's well tap came too close to the n+
   implant round the isolated p-well. The driver now stands 0.6 um higher.

Dummy plates joined by narrow metal
   With the string redrawn in lanes, Magic reported 12 met1.3a errors in the
   outer lanes of dummies, where a metal 1 strip 1.3 um wide joined two
   dummy plates wider than 3 um across the gap between unit heads. One plate
   now covers each block of neighbouring dummies, and the check is clean.

String units missing from the redrawn array
   LVS counted 16 res_high_po in the layout against 32 in the schematic
   (parallel ones as one), with X and every tap unmatched. The redrawn
   string placed instances of its unit cell before the kit's generator had
   drawn it, so every instance was empty. The string now draws its unit
   first.

Notch between dummy plates at the seventh column
   With the string in seven columns, Magic reported 2 met1.3a errors at the
   bottom of the array, where the plate over the spare sites of columns 3
   to 5 stopped one gap short of the dummy column 6 and left a notch in the
   metal 1 above the bottom row. The plate now reaches column 6, and the
   check is clean.

Floating dummy pairs in the third tapped column
   LVS counted 36 res_high_po in the layout against 32 in the schematic
   (parallel ones as one), with eight nets of one resistor end each: the
   spare pairs in column 2 at lanes 19 and 20 and 23 and 24 had their metal
   2 tie but no metal 1 plate across their heads. Each pair now has its
   plate, and LVS matches.

Taps after the redraw
   The redrawn string carries less wiring capacitance, so the tap list of
   59 to 109 units read 1.0195 at ss on code 0, 1.0233 at tt on code 8 and
   1.0216 at ff on code 15 (trim table runs at 27 C, extracted core), all
   about 2 % high. The taps then moved to 61, 63, 65, 68, 71, 74, 77, 80, 83,
   87, 91, 95, 99, 103, 108 and 113 units, chosen from those runs to
   minimise the largest step that a die meets at its own code. The string's
   two tapped columns then allowed up to four units between two tap slices,
   or five where the next interval gives up a site, so that 31 units from
   code 8 to code 15 could not follow 82 units at code 8 without a metal 2
   crossing. Code 8 therefore moved to 83 units, and tt read 0.9945 there.
   The runs of that list read 1.0006 at ss on code 0 and 0.9991 at ff on
   code 15, and core_inl read 0.0913 % at ss_hot (``signoff sim
   signoff/cds_core.toml cds_core_inl --corner ss_hot``), against 0.0888 %
   before.

Core parasitics
---------------

The wiring capacitance of the extracted core loads Y and the R0 string in
the same way as a larger Co, so the extracted channel reads less gain at a
given tap than the schematic. With the taps at 59 to 109 units and code 8
on 79 units, the channel bench at tt reads a gain of 1.0875 on the
schematic, 1.0144 with the previous drawing of the core extracted and
1.0233 with the lane drawing (``signoff sim signoff/alfis.toml channel
--corner tt``, with ``--schematic`` for the first, the other blocks as
schematics in every run).

The lane drawing lays the units along lanes of 2.1 um beside the tap
column, every other lane level with a tap slice, so that each tap crosses
straight to its switch on metal 3 (in 12 to 31 um in the present drawing).
With the taps at 59 to 109 units, the 59 units ahead of the first tap
filled the outer two of the four columns of units, the 50 tapped units
stood in the two between them, and a ring of dummies surrounded them all.
The centroid of the units up to any tap lay within 0.5 um of the array's
centre along the lanes and within 5.2 um across them, in an array of 34 by
73 um. With the present taps at 58 to 116 units in seven columns, the outer
columns of units hold the 58 units ahead of the first tap and one tapped
unit, the three between them the other 57, and the centroid of the units up
to any tap lies within 1.5 um of the centre of the units' sites along the
lanes and 3.1 um across them (the script's site list, worked out in tclsh),
in an array of 39 by 73 um. The table below was taken on the drawing with
the taps at 59 to 109 units and was not taken again after the taps moved.
The previous drawing stood the units in rows of twelve, filled from the
centre outwards, and took each tap along the gap beside its row to a jog
column and then up or down to its slice. The unit sites with their dummies
now take 2,632 um2 in seven columns (2,256 um2 in six) against 1,794 um2,
because the lanes of the closely spaced taps leave spare sites, which hold
dummies.

The table sums the capacitors of each extraction (``signoff extract
signoff/cds_core.toml cds_core``) by the nets at their two ends, with each
capacitor counted once. Fixed nodes are vss, vdd, vref and the decoder,
which stay still while Y integrates. buf_out and the buffer's inner nodes
follow Y, and in drives X through Cc. The weighted load is the capacitance
of each string node to fixed nodes, times its share of the R0 between X and
the code-8 tap, plus that of Y. The units past the tap count in full.

.. list-table:: Wiring capacitance of the extracted core, fF
   :header-rows: 1

   * - Capacitance
     - Previous drawing
     - Lane drawing, taps at 59 to 109 units
   * - X to in (in parallel with Cc)
     - 88.2
     - 88.2
   * - X to fixed nodes
     - 38.6
     - 41.2
   * - 93 inner nodes of the string to fixed nodes
     - 67.4
     - 66.9
   * - 16 tap lines to fixed nodes
     - 48.6
     - 34.6
   * - Between tap lines
     - 40.7
     - 7.3
   * - Tap lines to Y, in the tap switches
     - 24.0
     - 23.9
   * - Tap lines to buf_out and the buffer
     - 14.4
     - 14.2
   * - Y to fixed nodes
     - 32.7
     - 32.7
   * - Y to buf_out and the buffer
     - 21.4
     - 21.4
   * - Weighted load at code 8
     - 122.5
     - 102.0

The shorter taps take 14.0 fF from the tap lines to fixed nodes and 33.4 fF
from between them, and the weighted load falls by 20.5 fF. X gains 2.6 fF,
its metal 5 now running down the array to the string's first unit. What is
left does not depend on the tap lines or the spacing of the string: about
0.7 fF in the heads of each inner node, 1.5 fF from each tap to Y inside its
switch, and the path of Y from Co along the tap column to the buffer's input
pair.

Crossings
---------

Each block's shortest bench ran once at four crossings of the ranges,
outside the sign-off (``make crossings``, extracted core, trim code 8). The
buffer margins are from a run after the change below, and the other
figures from the run before it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (channel)
     - Preamplifier margin
     - Buffer margin
     - S/H margin
     - Crosstalk, t0 = 4
     - Start-up ratio
   * - ss FETs, 0 C, 1.89 V
     - 0.855
     - 67.6 deg
     - 64.6 deg
     - 68.5 deg
     - +0.012 %
     - 0.987
   * - ff FETs, 70 C, 1.71 V
     - 1.136
     - 66.7 deg
     - 63.7 deg
     - 71.4 deg
     - +0.051 %
     - 1.000
   * - ss FETs, res and cap low, 27 C, 1.8 V
     - 1.191
     - 65.1 deg
     - 58.9 deg
     - 64.2 deg
     - +0.014 %
     - 1.000
   * - ff FETs, res and cap high, 27 C, 1.8 V
     - 0.821
     - 67.3 deg
     - 70.8 deg
     - 69.2 deg
     - -0.024 %
     - 0.984

Trim where the passives cross the FETs
   The trim bench runs at the two crossings of the passives against the
   FETs, 1.8 V, with the 27 C code held at 0 and 70 C (``signoff sim
   benches/crossings.toml trim``, extracted core). With the taps at 61 to
   113 units both crossings missed gain_trim, +2.07 % on code 15 (ss FETs,
   res and cap low) and -1.97 % on code 0 (ff FETs, res and cap high), and
   the ff crossing read -4.06 % at 70 C. Those taps spanned code-8 gains of
   0.84 to 1.16, which covers the five corners of the configuration, where
   res and cap move with the FETs, but not the crossings (1.191 and 0.821
   at code 8). The two tapped columns of the string held at most four
   units between two tap slices, too few to reach both ends in 15 steps.

   The string now has three tapped columns, which hold up to six units
   between two slices. A first list at 59 to 117 units, with tt still on 83
   units, read every corner about 0.5 % below the estimate from the unit
   steps, and tt 0.9890 on code 8 against 0.9945 on the same 83 units
   before the redraw, so tt landed on code 7 at +0.93 %; the cause of the
   shift was not isolated. The taps now sit at 58, 61, 64, 67, 70, 73, 76,
   79, 82, 87, 92, 97, 102, 107, 110 and 116 units, with ss on code 1, tt on
   code 8 and ff on code 14 (code 14 moved from 112 units, see "Trimmed gain
   of fast FETs over the supply" below). The nominal runs (``--samples 0``)
   on the present drawing read:

   ============================== ===== ============ ============ ============
   Crossing                       Code  27 C, %      0 C, %       70 C, %
   ============================== ===== ============ ============ ============
   ss FETs, res and cap low       15    -0.07        +0.76        -1.69
   ff FETs, res and cap high      0     +0.23        +1.31        -1.87
   ============================== ===== ============ ============ ============

Hold settling at ff FETs with res and cap high
   In the crossing runs of the redrawn string, t0_stream at ff FETs with
   res and cap high (1.8 V, 27 C, code 8) stopped in its post: the
   hold-settling measurement met a hold whose steps grow, -33 and then
   -39 uV, so crosstalk_n1, crosstalk_n4 and inl_n4 gave no value there.
   The same run on the drawing with two tapped columns stopped the same
   way. The cause is not found, and the miss is on the open list.

Trimmed gain of fast FETs over the supply
   The production trim picks the code at 27 C and 1.8 V. With code 14 at
   112 units, a die of fast FETs with res and cap low took code 14 at
   -0.62 % and read -1.08 % at 1.71 V and 27 C, outside the 1 % of
   gain_trim, and -3.50 % at 1.71 V and 70 C, outside the +/-3 % of
   gain_temp (trim_nominal in benches/crossings.toml, extracted core). The
   gain of fast FETs falls 0.46 % from 1.8 to 1.71 V at 27 C, and code 13
   is 2.6 % higher, so no code held that die over the supply range.

   The drop of 2.9 % to 70 C has no single cause. Study decks,
   whole-channel copies of that run at code 14 with probes on every stage,
   run outside signoff, read the gain of a full-scale against a dark pixel
   at 1.71 V: it falls 2.43 % from 27 to 70 C. The filter's step ratio Y/X
   falls 1.7 %, from tau0 (each R0 unit rises 1.07 % from 27 to 70 C, and
   no resistor of the kit falls with temperature in ngspice) and from the
   preamplifier's slower step into Cc; the S/H's ratio of out to buf_out
   falls 0.7 %, from the reference follower, the input path and the hold.
   The lower supply takes another 0.5 to 0.7 %. Three attempts, each a
   study deck with one change, against the 2.43 % drop:

   1. The bias cell's constant-gm resistor in xhigh_po, whose body the kit
      gives a negative coefficient: 2.48 % (all of RS) and 2.35 % (half).
      A deck of the resistor alone read 8.179 kOhm at 0 C and 8.175 kOhm
      at 70 C, so ngspice applies no coefficient to that body.
   2. The S/H's reference follower at two and four times its tail, and its
      input path with an eighth of RIN and switches three times as wide:
      2.52, 2.48 and 2.36 %. The faster follower takes less of the step,
      but its share of the drop falls only from 0.37 to 0.13 %.
   3. The preamplifier's current from 0.6 to 1.5 times, and its vcn diode
      two and 3.3 times as wide to lift M2C out of triode at 70 C: 2.02 to
      3.52 %. The lower vcn put M3B into triode at 70 C (the decks'
      operating points), and more current slowed the step there further;
      0.6 times drops least, but its slower step gives 1.5 % less gain at
      27 C.

   None reached the limit. The fix is in the taps: code 14 moved from 112
   to 110 units, and the die now reads -0.02, +0.44 and +0.81 % at 1.71,
   1.8 and 1.89 V, 27 C, and -2.45 % at 1.71 V and 70 C (gain_trim_supply
   and gain_temp_low_supply, ``make crossings``, extracted core). Two
   drawings came first:

   1. 111 units, the units after code 13 re-ordered in their columns:
      -0.61, -0.16 and +0.21 % at 1.71, 1.8 and 1.89 V, 27 C, and -3.04 %
      at 1.71 V and 70 C.
   2. 110 units with the four spare sites in columns 3 and 4 tied on
      metal 2 across the string: -0.17, +0.29 and +0.66 % at 27 C and
      -2.59 % at 70 C, but ss and tt read 0.07 to 0.09 % less on their
      codes (trim at tt, -0.58 % against -0.49 % on code 8, and trim table
      runs). The units past the selected tap hang on Y, and the tie gave
      the string's nodes 1.5 fF more to vss (the extraction's capacitors
      summed by net).

   The string now fills columns 3 and 4 from lane 24 to lane 30 with the
   14 units after code 12, and column 2 above lane 22 holds dummies tied on
   metal 1, so no new wire crosses the string; its nodes carry 1.0 fF less
   to vss than with code 14 at 112 units. Code 14 now sits 3 units after
   code 13 and code 15 6 units after code 14, a step of 3.1 % at ff (trim
   table run).

Buffer margin with res and cap low
   At ss FETs with res and cap low the buffer's tracking loop read 53.7
   degrees (buffer_loop), below the 55 degrees of its row, because the
   smaller Miller capacitor raises the unity-gain frequency to 98 MHz and
   the smaller zero resistor gives less lead. On a copy of that deck, RZ
   25 % longer read 58.9 degrees, CC 15 % larger 57.5, and both 62.5. RZ
   went from 2.0 to 2.5 kOhm (L = 20.35 um), which keeps the buffer fast,
   and the loop reads 58.9 degrees there and 61.5 degrees
   or more at the five corners of the specification (buffer_loop, extracted
   core). The buffer margin row covers the crossings only through this
   run, so it is listed as an open item.

Model
-----

Elmore delays as td and tau0
   The first model bench took td and tau0 from the areas between the
   normalized step responses of the source, the preamplifier output, Y and
   Cs (td 12.08 ns, tau0 39.02 ns at code 8). The sampled step is not a
   single exponential behind a delay: it leads that curve early and lags it
   late, and the model read a gain 0.77 % above the transistors (model at
   tt, extracted core). The bench now fits 1 - n = exp(-(t - td)/tau0) to
   the normalized Cs response where it lies between 0.2 and 0.92, which is
   where t0 of 1 to 4 clocks samples it (td 10.70 ns, tau0 41.19 ns). The
   error went to -0.30 %.

Settled level as the amplitude of the sampled step
   With td 10.70 ns and tau0 41.19 ns from that fit, the model read -4.05 %
   at t0 = 1 clock at tt and -9.08 % at ss_hot, and within 1 % in the
   other modes (lambda sweep, extracted core). A clocked run at t0 = 4
   clocks and the static step run were compared node by node (source,
   preamplifier output, X, Y, buffer and Cs, the difference of a
   full-scale and a dark pixel against the static step): they agree within
   0.001 of the step at every node, so the block run sees the channel's own
   step. The fit was at fault. It normalized the step to its settled level
   and fitted a line to log(1 - n), but the step has a slow tail (the
   distributed R0 string), and over the 25 to 100 ns that t0 samples it
   follows an exponential whose amplitude is 1.2 % above the settled level.
   Forced to the settled level, the fit bent td and tau0 and read 2.5 % low
   at 25 ns. The bench now fits the amplitude, td and tau0 together at the
   four instants where t0 of 1 to 4 clocks samples the step, and the model
   carries the amplitude as window_gain. With the re-placed taps the fit
   gives td 10.05 ns, tau0 43.57 ns and a window gain of 1.0118 at code 8
   at tt, where the four mode gains of the transistor channel fit td
   10.10 ns and tau0 43.78 ns, and the model reads +0.14 % in mode 1
   (lambda sweep record at tt, extracted core). At the five corners it
   reads -0.10 to +0.36 % in mode 1 and -0.51 to +0.08 % in modes 2 to 4
   (lambda sweep records).

S/H sampling delay
   The S/H takes its sample when its top-plate switch opens, 0.21 ns after
   the falling edge of integrate at tt (the gate top_g against integrate,
   both through half supply, in the model bench's channel run). Leaving it
   out reads about 0.9 % low at t0 = 1 clock and 0.3 % at 2 clocks, where
   the step still rises 1.5 %/ns and 1 %/ns. The fit instants are moved on
   by the measured delay, and td is counted back to the integrate edge
   where the model samples.

One td and window gain for every trim code
   With td and the window gain of code 8 and tau0 of each code, the model
   read -0.9 % at code 0 and +2.6 % at code 15 (lambda sweep at tt). The
   tail of the step changes with R0, so td runs from 8.9 ns at code 0 to
   12.1 ns at code 15 and the window gain from 1.005 to 1.025 (re-placed
   taps, tt). Each code now has its own td, window gain and tau0 from its
   step run. With them the model's gain ratio of code 15 to code 8 is
   0.8266 against 0.8261 for the transistors, and 1.1545 against 1.1546 at
   code 0 (lambda sweep record at tt).

One noise law for the whole integrate network
   Scaled as (1 - exp(-2 lambda))/tau0 as a whole, the integrate term put
   the model's noise 5.5 % above the noise bench at code 0 and 6.0 % below
   it at code 15 (lambda sweep at tt). That law holds for white noise
   ahead of the filter (the preamplifier), but 69 of the term's 79 uV come
   from R0's own string and its tap switches, which charge Co towards kT/C
   whatever tau0 is. The noise estimate now gives the core's share of the
   integrate network apart, and the model scales it by
   (1 - exp(-2 lambda)) alone. From the same listings and gains the model
   then read -0.5, +0.3 and -0.1 % against the noise bench at codes 8, 0
   and 15, against -0.5, +4.7 and -3.8 % with one law. With the re-placed
   taps and the terms weighted at the levels run's lambda_eff (below) it
   reads +0.10, +1.10 and +0.42 % (lambda sweep record at tt).

Noise held at the trim code's tau0
   The model scaled each noise term by its law in lambda from the estimate
   at the trim code's tau0. Along t0 that held, but along tau0 it left out
   the bandwidth that a white noise density brings, and its SNR at a fixed
   t0 rose with lambda to 73.5 dB at lambda = 4 (model at tt), while Table
   I's white-noise curve gets worse with lambda. The parameter file now
   gives the tau0 of the estimate (noise_tau0_ns), and the term ahead of
   the filter scales as the root of (1 - exp(-2 lambda))/tau0.

Noise terms at the levels run's lambda
   The model bench weighted the noise networks at lambda = 1 and wrote
   noise_lambda 1, but the restore and clamp terms are carried by the
   transient gain of its levels run, whose lambda_eff is (50 ns - td)/tau0
   (0.917 at tt and 0.673 at ss_hot). The model scaled those two terms from
   lambda = 1, so they read 5 % low at tt and 22 % low at ss_hot, and the
   whole model fell 1.0 % and 3.8 % below the noise bench at t0 = 4 clocks,
   where the clamp term weighs most (lambda sweep records at tt and ss_hot).
   The bench now weights every term at the levels run's own lambda_eff and
   writes that lambda as noise_lambda. The model then reads -0.45 to
   +1.22 % against the noise bench in the four modes and at codes 0 and 15
   at every corner (lambda sweep records).

Phase bench on the old parameter keys
   The first clean-clone run after the model took a td, tau0 and window
   gain for each trim code failed logic_bench, and with it the
   hold_into_integrate fault. The phase bench writes its own ideal
   parameter file, and it still wrote the single td_ns and no edge_ns,
   window gain or bow table, so the model stopped on an unknown key. The
   bench now writes the present keys, with a window gain of 1, no edge and
   a flat bow, and its expected samples are unchanged.

Linearity from static steps
   The model's preamplifier cubic came from four static steps and alone gave
   0.079 % of INL at tt. The model read 0.065 to 0.087 % over 256 levels at
   the five corners (lambda sweep), while the transistor channel read 0.011
   to 0.061 % over 16 levels (inl, extracted core), because the core's own
   bend (0.047 to 0.084 %, core_inl) partly cancels the preamplifier's and
   the model carried none for the core. The model bench now runs the
   channel at the 16 levels from 0 to 400 mV, and the model carries their
   deviation from the end-point line as an input-referred table,
   interpolated between the levels. The same run gives the S/H transfer and
   the transient gain of the noise estimate, in place of the stream and the
   separate comparison run. The model's 16 levels then lie within 0.0005 %
   of full scale of the transistors' at every corner, and its INL over 256
   levels reads 0.011 to 0.065 % (lambda sweep records).

Channel run left running after a failed block run
   The transistor channel runs in the background beside the block runs, and
   when a block run failed first the bench stopped with ngspice still
   running. The deck was started through a shell, so the pipe's process
   id was the shell's. The bench now starts ngspice as the pipe's own
   process (exec in the shell) and stops it by that id before it passes a
   block run's error on.

Default reltol for the channel run
   The levels run takes about three quarters of the bench's time. A copy of
   it at reltol=1e-3 read a gain 1.9 % below the run at 1e-4 and levels up
   to 4.9 mV apart (model bench deck at tt, run outside signoff), so the
   bench keeps the configuration's reltol.

Model bench time
   Run one step after another, the block runs, the noise estimate and the
   transistor channel took 4.7 minutes at tt. With a stream run and a
   separate comparison run of ten pixels, the bench took 477 s of CPU time
   at tt (user time of ``signoff sim``, on a shared machine). It now runs
   one channel run of 17 pixels in the background beside a 1.25 us step run
   and the noise networks. In the lambda sweep, which starts with exactly
   those runs, the channel run took 4 min 54 s of wall time at tt, and the
   step run and the noise networks finished inside it. Run alone at tt
   (``signoff sim``, on a machine shared with other runs), the model bench
   took 3 min 27 s of wall time and 4 min 14 s of user time.

Preamplifier gain of the noise estimate at t0 = 1 clock
   The noise estimate reads the preamplifier output 45 ns after transfer.
   At t0 = 1 clock that instant falls into the next pixel's restore, so the
   preamplifier gain read -0.228 and the clamp term, carried by the ratio of
   the two gains, grew. The noise estimate read 437 uV at t0 = 1 clock
   against 260 uV from the model (lambda_sweep at tt). The lambda sweep
   takes the preamplifier gain from the stream at t0 = 2 clocks, because it
   does not depend on t0. The noise bench itself runs at t0 = 2 clocks and
   was not affected.

Lambda through td
   The first SNR curve moved lambda by changing td at t0 = 4 clocks. Past
   td of about 60 ns the delayed reset pulse of the CCD reaches the
   preamplifier after restore has ended, and the gain jumped from 1.74 to
   0.80 between lambda 0.6 and 0.7 (lambda_sweep at tt). The curve now
   moves tau0 at a fixed td, as a wider trim would.

Trim table from the typical corner alone
   The first production table took each code's gain ratio to code 8 from
   tt only (trim table run at tt, extracted core). Applied to the code-8
   gains of ss (0.839) and ff (1.169), it picked codes 0 and 13, where the
   trim bench lands on 1 and 14 (trim, extracted core): the ratio between
   codes moves with lambda, so ss and ff would have been left 1.7 % and
   3.3 % off (trim table runs at ss and ff). The table now takes the gain at every code at ss, tt and
   ff and interpolates each code's ratio in the code-8 gain, and it picks
   codes 1, 8 and 14 at the three corners.

Phase generator flow
--------------------

Functions with return in Yosys
   The stock flow's Yosys reader stopped at ``return`` inside a function of
   phase_gen. The configuration sets ``SYNTH_HDL_FRONTEND = slang``.

Slack at each Liberty corner
   This OpenSTA keeps its corners as scenes, and ``report_worst_slack
   -corner`` is not a command there. The timing script reads
   ``report_checks -scenes`` for each corner and takes the lowest group.

Empty reports on a clean route
   The detailed router's DRC report and the antenna log are empty on a clean
   route, so an empty file cannot tell a clean route from a step that did
   not run. The route figure reads the route log instead: the last DRT-0199
   count and the last ANT-0002 count after detailed routing ends.

Drivers without parasitics
   Five drivers had no extracted parasitics on a clean extraction. They are
   unused half-adder outputs and the clock tree's dummy load, so only a
   driver with a load and no parasitics stops the timing script.

Scratch file in the flow tree
   The final report writes a scratch file into the folder make runs in,
   which was the flow's own tree under ``make -C``. The script runs make
   from its work folder with ``--file`` instead.

Supply and gain chain
---------------------

Supply ripple through the vcm_f filter
   With 10 mV of ripple at 1.37 MHz on vdd, dark pixels' held samples
   spread over 13.3 mV peak to peak at tt, a rejection of 3.5 dB
   (supply_rejection, extracted core). The preamplifier's vcm_f filter
   capacitors MDV1 to MDV3 were PMOS capacitors to vdd, so above the
   filter's 2 kHz corner vcm_f followed the supply, and the preamplifier
   passed it on with a gain of 1 + Cin/Cf. The three devices now keep
   their size but have their n-well, source and drain on vss. Their gates
   sit at about 0.5 V, in accumulation, where a 40 x 20 um device gives
   5.9 pF against 5.5 pF in inversion to vdd (an AC run of the lone
   device at tt). The spread fell to 0.67 mV (29.5 dB).

Other preamplifier filters on the wrong rail
   An AC run of the channel with static phases and an AC source on vdd
   gave the preamplifier output 0.084 of the ripple at 1.37 MHz in
   integrate (tt, schematic). The cascode gate vcc is set by a current
   into RCC to vss, and the booster tap vr1 is 0.18 of vdd, yet both were
   filtered by PMOS capacitors to vdd. With both moved into accumulation
   on vss the preamplifier output carries 0.0083 of the ripple. Moving the
   other filters was tried one at a time: vcp to vss made it 0.035 (vcp is
   set from a PMOS diode to vdd, so its capacitor stays on vdd), and the
   booster capacitors CBA and CBP and the vr2 tap changed it by less than
   10 %, so they stay as drawn.

Supply ripple through the S/H amplifier
   After the preamplifier's filters were mended, the spread at tt read
   0.89 mV (27.1 dB, supply_rejection, extracted core), against the
   0.2 mV that 40 dB allows. What is left is the S/H amplifier in hold,
   which puts 0.032 of the supply ripple on out at 1.37 MHz (the same AC
   run in hold). Its output device MP6 has its source on vdd and its gate
   on x1, and the Miller capacitor ties x1 to out, so the ripple appears
   across the gate-source voltage and only the loop gain at 1.37 MHz,
   about 30, takes it out. The ADC samples it at the strobe, after the
   CDS has done its work, so nothing cancels it. Cascode compensation
   (the Miller capacitor returned to the cascode node f1) took the hold's
   supply gain to 0.0097 but left the loop at -49 degrees of phase margin
   (sample_hold_loop at tt, schematic), so it was not kept. The row stays
   in ``signoff/pending`` with this figure. The eight dark pixels that the
   row reads sample the ripple at phases up to 0.18 of its period apart,
   so their spread can read up to about 15 % (1.4 dB) under the ripple's
   true peak-to-peak on out. The row's figure is therefore an upper bound
   on the rejection, and it misses 40 dB by more than that.

Gain lost in the S/H
   A fit to the trim runs put the gain that the S/H loses at about 9 %, the
   same at every corner (the design review, case 23). A study deck of the
   crosstalk stream that dumps the S/H nodes (tt, schematic) shows where.
   During the full-scale pixel's tracking buf_out rises by 467.4 mV, the
   bottom plate of Cs by 456.3 mV and the top plate, held on the reference
   follower's output ref, by 23.6 mV more than in a dark pixel. The sampled
   difference is 92.4 % of the buffer's step, a loss of 7.6 % at tt. The
   reference follower gives 5.0 %, because its 20 pF output capacitor takes
   the charge of the 2 pF Cs faster than the follower can return it (a bare
   charge share would take 9.1 %). The lag of the bottom plate behind
   buf_out through RIN and the input switches gives 2.4 %, and the hold
   about 0.2 %. Both losses are ratios of capacitors and of time constants
   that track each other, so the trim absorbs them like td.

Sign-off budget
---------------

The sign-off must fit 100 CPU-minutes (user and system time) and 20
minutes on 8 cores with every row, corner, mismatch sample and fault kept.
Each bench below was timed in its own run of ``signoff sim
signoff/alfis.toml BENCH --corner tt`` (extracted core, one ngspice
thread), before and after the changes of this section. Other simulations
shared the machine meanwhile (a load of about 8 on 8 cores), and the same
reset_step deck took 45 s of CPU in one run and 70 s in another, so a time
can be off by half between two runs of the same deck. The number of time
points does not move with the load.

.. list-table:: CPU seconds at tt, extracted core
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Before
     - After
   * - channel
     - 5 corners and 1 fault
     - 170
     - 85
   * - trim, nominal run
     - 5
     - 196
     - 157
   * - trim, mismatch sample
     - 6
     - about 196
     - 78
   * - noise
     - 5
     - 262
     - 102
   * - reset_step
     - 5
     - 130
     - 70
   * - crosstalk
     - 5
     - 108
     - 42
   * - inl
     - 5
     - 379
     - 200
   * - crosstalk_n1, crosstalk_n4 and inl_n4, now t0_stream
     - 5
     - 574
     - 296
   * - supply_rejection
     - 5
     - 152
     - 104
   * - preamp, buffer, S/H and local loops
     - 5
     - 112
     - 112
   * - bias_startup
     - 5
     - 13
     - 13
   * - power
     - 1
     - 97
     - 95
   * - model
     - 1 and 1 fault
     - not timed
     - 270
   * - cds_core_inl (cds_core.toml)
     - 5
     - 204
     - 178

Inside a pixel deck the analog solve takes nearly all the time. A profile
of the crosstalk deck at tt (perf, one thread, 43.6 s) puts 92 % in
ngspice itself, 6 % in the C and maths libraries, and 0.2 % in the
phase generator under d_cosim (Icarus and the XSPICE bridges). Of the
transient analysis, device evaluation takes 57 %, LU factoring 20 % and
the solve 5 %. The 1,140 ns stream takes 4,892 time points (a mean step of
0.23 ns) with 394 rejected, on 2,788 equations. The same deck takes 21.8 s
with the core from its schematic against 42.1 s extracted, so the
extracted core costs about half of every pixel deck.

The changes, each held to the rule that a cheaper deck's figure agrees
with the present deck's within a tenth of its margin to the limit, at tt
and at the row's worst corner:

- Every pixel deck marks its clock and phase edges with triangles instead
  of 1 ps pulses. A pulse adds two breakpoints at each edge and more
  within the period. The triangles cut the time points of supply_rejection
  from 20,456 to 12,256 and of power from 15,086 to 8,969.
- Each stream drops the dark pixels it did not read: crosstalk runs
  1,140 ns (was 1,550), inl 3,920 ns (was 4,150) and reset_step 1,310 ns
  (was 1,750).
- channel, crosstalk and the noise bench's pixel streams run at
  ngspice's default reltol of 1e-3. inl, t0_stream, cds_core_inl, the
  trim search and supply_rejection keep 1e-4, because their margins are
  too small (inl_n4's tenth is 8 uV) or, for supply_rejection, the row is
  not met.
- crosstalk_n1, crosstalk_n4 and inl_n4 share one stream (t0_stream) that
  runs four pixels at t0 = 1 clock, moves the t0 pins 50 ns into pixel 4
  and runs the INL staircase at t0 = 4 clocks. The phase generator takes
  t0 at slot 0, so pixel 5 is the first at the new timing and is left out.
  crosstalk_n4 is now read against the staircase's first dark pixel,
  because the pixel before the full-scale one is the 14/15 level.
  inl and inl_n4, as before, take the dark pixel after full scale as a
  17th point, so their figure includes that pixel's crosstalk. At tt,
  ss_hot and ff_hot that pixel sets inl_n4, which then equals
  crosstalk_n4.
- The trim search starts on the tap of the process corner (code 0 at ss,
  15 at ff, 8 otherwise) and takes a code as nearest 1.0 when it lies on
  the far side of 1.0 at a table end or within 0.35 of a 2.25 % step
  (0.79 %), so most searches take one run. The share was 0.4 (0.9 %) until
  the taps moved. The new taps give a 1.75 % step from code 0 at ss, where
  0.9 % could take a code as nearest with its neighbour 0.85 % off, so the
  share came down to stay under half of that step. A mismatch sample prints its 27 C gain error
  alone, since the step and the corner temperature enter rows only at the
  nominal run. A check with two samples at ss_hot (``--samples 2``) was
  judged without complaint, and read -0.5608 % and -1.3047 % for them, both
  on code 0, where no code gives more gain.
- The noise bench takes its gains from the search's own stream where the
  corner runs at 27 C.

reset_step at reltol 1e-3 read 80 dB at tt and ss_hot, but the first
clean run with it read 63.3 dB at ff_cold, where reltol 1e-4 reads the
80 dB floor (``signoff sim signoff/alfis.toml reset_step --corner
ff_cold``, both ways). That move is more than a tenth of the 40 dB
margin, so reset_step keeps reltol 1e-4 (52 s at ff_cold).

Two more cheaper decks failed the rule and were not kept. A three-pixel trim
stream (dark, dark, full scale) read a gain error of -0.8649 % at ss_hot
against -0.8467 % for the five-pixel stream, a move of 0.018 % against a
tenth of 0.015 %, because the five-pixel stream's fit takes in the
half-scale pixel and with it the channel's bow. The trim search keeps the
five-pixel stream. Probing every switch phase of a loop in one deck, with
the phase sources set by alter, gave the same margins to 0.01 degree but
took 141 s for the four loop benches against 112 s for one deck a phase,
so the loop benches were left as they were.

.. list-table:: Figures of the present and the cheaper decks (extracted core)
   :header-rows: 1

   * - Row
     - Corner
     - Present
     - Cheaper
     - Margin
   * - function_tt, gain
     - tt
     - 0.99485
     - 0.99472
     - 0.045
   * - function, gain
     - ss_hot
     - 0.81928
     - 0.81909
     - 0.069
   * - gain_trim, %
     - tt
     - -0.5228
     - -0.5219
     - 0.48
   * - gain_trim, %
     - ss_hot
     - -0.8467
     - -0.8523
     - 0.15
   * - gain_temp, %
     - ss_hot
     - -2.4064
     - -2.4081
     - 0.59
   * - noise, uV
     - tt
     - 128.36
     - 128.37
     - 72
   * - noise, uV
     - ff_hot
     - 153.33
     - 153.33
     - 47
   * - reset_rejection, dB
     - tt
     - 80, 80
     - 80, 80
     - 40
   * - crosstalk, %
     - tt
     - -0.0071
     - -0.0081
     - 0.19
   * - crosstalk, %
     - ss_cold
     - -0.0105
     - -0.0100
     - 0.19
   * - inl, %
     - tt
     - 0.0381
     - 0.0374
     - 0.062
   * - inl, %
     - ss_hot
     - 0.0647
     - 0.0649
     - 0.035
   * - crosstalk_n1, %
     - tt
     - -0.0201
     - -0.0201
     - 0.18
   * - crosstalk_n1, %
     - ss_cold
     - -0.0289
     - -0.0271
     - 0.17
   * - crosstalk_n4, %
     - tt
     - +0.0249
     - +0.0258
     - 0.18
   * - crosstalk_n4, %
     - ss_hot
     - +0.0291
     - +0.0415
     - 0.17
   * - inl_n4, %
     - tt
     - 0.02575
     - 0.02577
     - 0.074
   * - inl_n4, %
     - ss_cold
     - 0.07880
     - 0.07767
     - 0.021
   * - supply_rejection, dB
     - tt
     - 27.061
     - 27.057
     - not met
   * - power, mW
     - tt
     - 5.6116
     - 5.6117
     - 0.39
   * - core_inl, %
     - tt
     - 0.0600
     - 0.0603
     - 0.040

The largest move is crosstalk_n4 at ss_hot, +0.0123 % against a tenth of
0.017 %. The dark pixel after the staircase reads higher than the dark
pixel after a lone full-scale one. The old inl_n4 stream, read the same
way, gives +0.0257 % at tt and +0.0265 % at ss_cold. reset_step reads
80 dB at ss_hot with the cheaper deck, the floor that a move under 1 uV
gives. The clean-clone runs with the cheaper deck then read 76.3 dB at
ss_cold for the +10 mV step, and the present deck, run at ss_cold on the
same design (``signoff sim signoff/alfis.toml reset_step --corner
ss_cold`` with the earlier stream and edge markers), reads the 80 dB
floor for both steps. The move of 3.7 dB is within a tenth of the 40 dB
margin. The worst corners were taken from the last clean
run. core_inl at its worst corner, ss_hot, reads 0.0910 % with the
earlier pulse markers (``signoff sim signoff/cds_core.toml cds_core_inl
--corner ss_hot``) against 0.0913 % with the triangles in the last
clean-clone run, within a tenth of its 0.009 % margin.

Hold settling at t0 = 4 clocks
   t0_stream also prints the S/H's settling at the strobe
   (hold_settling_pct): the output at the strobe's rise less the level
   that the hold settles to, in % of 0.4 V, worst over the 17 holds at
   t0 = 4 clocks. The level is extrapolated from the output at the rise and
   at two later instants up to 1 ns before the strobe falls, or taken as
   the last of them where the last step is under 20 uV. The dark holds are
   the worst at every corner.

   .. list-table:: t0_stream in the last two clean-clone runs (commits 005157b and 069bc32), extracted core
      :header-rows: 1

      * - Corner
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - Settling at the strobe, %
        - +0.0092
        - -0.1251
        - -0.0568
        - -0.0006
        - -0.0021

   The hold meets 0.02 % at tt and ff and misses it at ss, by six times at
   ss_cold. An earlier run of t0_stream read -0.1261 % at ss_cold, and the
   old inl_n4 stream, read the same way, +0.0092 % at tt and -0.1263 % at
   ss_cold.

CI estimate
   The before column, summed the same way over corners, samples and
   faults, gives 224 CPU-minutes without supply_rejection, against the 234
   of the last clean run, which had no such row. It comes that close only
   with the six mismatch samples at tt, which is where signoff's help puts
   the samples of a row that names no corners. The after column sums to
   about 135 CPU-minutes: t0_stream 19, inl 18, the trim's nominal runs 15,
   cds_core_inl 15, the loops 9, model 9, noise 9, supply_rejection 9,
   channel 8, the trim's samples 8 and the rest 15. Where a bench ran at
   another corner its own figure was used (the ss_hot trim took 215 s, inl
   took 294 s at ss_hot, noise 141 s at ff_hot), and elsewhere its tt
   figure. The phase generator's flow (82 s), the logic benches, the build
   and the core's DRC and LVS are taken as 210 s in all. Spread over 8
   cores that is about 17 minutes, and the cds_core configuration runs
   after it, so the 20 minutes are about reached. Neither total was
   measured, since the whole CI was not run.

   The 100 CPU-minutes are not reached. The extracted core is about half
   of every pixel deck, and what is left has no margin to trade: inl,
   inl_n4 and core_inl keep reltol at 1e-4, and each pixel in those
   streams is one of the 16 levels that their rows ask for. If the
   mismatch samples ran at every corner, the after column would sum to
   166 CPU-minutes.

Measured sign-off time
   Three clean-clone runs of ``.ci/run`` on 8 cores with an empty HOME took
   102.0 CPU-minutes in 19 min 43 s (a model run shared the machine),
   100.9 in 18 min 14 s, and 111.3 in 19 min 6 s (commit 339ec32, after
   reset_step went back to reltol 1e-4), all as ``time`` reports user plus
   system. A fourth, of commit 005157b, whose decks differ only in the trim
   search's sure share, took 87.5 CPU-minutes (user 85.7, system 1.8) in
   14 min 27 s, and a fifth, of commit 069bc32 with the same decks, took
   103.1 (user 101.1, system 1.9) in 16 min 57 s. Both read every row's
   figure alike, and nothing else ran on the machine in either. The
   mismatch samples run at tt only. The wall time meets the 20 minutes in
   all five, and the CPU time meets the 100 CPU-minutes in one of five: it
   moves by up to a fifth between runs of the same decks. The channel deck
   alone at tt took 48 s of CPU on an otherwise idle machine, against 85 s
   in the table above under a load of 8. Halving the AC points
   of the loop benches saved nothing (preamp_loop 25.4 s against 25.8 s,
   local_loops 47.7 s against 47.8 s at tt), because the operating points
   take their time, so those benches were left as they were.

Bench conditions
----------------

Buffer noise on the extracted core
   The noise bench kept the devices of its sample and flicker terms by
   instance path, the buffer's under ``xcore.xbuf`` and the S/H's under
   ``xsh``. Extraction names the core's devices X0 to X564 with no
   hierarchy, so no device of the drawn buffer matched, and every sign-off
   run on the extracted core left the buffer's noise across Cs out. The
   sample term read 43.6 uV at tt, the S/H's alone. The bench now takes
   the buffer's devices from the netlist that it simulates: the XBUF
   instance of a schematic, or else every device on a net that extraction
   names after the buffer (``xbuf_ts``), 129 devices. A block with no
   device in the netlist, or none in the listing across Cs, stops the
   bench. The sample term reads 95.4 uV at tt and the total 154.3 uV,
   against 128.6 uV, and the five corners read 135.4 to 184.1 uV against
   113.7 to 154.1 uV (noise, clean-clone run of 623eb9f, extracted core).
   The buffer's zero resistor RZ and the source resistors R9 and R10 lead
   the sample term with 35.0, 24.0 and 17.4 uV at tt.

   vref's noise below 100 kHz is still left out, because the estimate
   starts at 100 kHz and its low band counts the buffer and the S/H
   only. From 1 Hz to 100 kHz it reads 48.8 to 51.3 uV at the vref pin
   (study decks, copies of the hold_low network with the output at vref),
   which would take ff_hot to 191.1 uV. The bias cell's share of the two
   low-band listings was printed first (commit 623eb9f, 49.2 to 93.9 uV)
   and dropped, because in those static networks Y follows vref only
   through its 1 GOhm keeper, so that share does not follow vref's path
   to the output.

Pixel rows at the mid code
   The reset_step, crosstalk, inl, power, t0_stream and supply_rejection
   decks set trim code 8 at every corner, so ss and ff were judged at
   gains of 0.82 and 1.16, which no trimmed die runs at. The benches now
   run their decks through ``benches/pixel.tcl``, which sets the code that
   the taps put each process corner on (1 at ss, 8 at tt, 14 at ff), and
   the trim_on_process_code row holds the trim search to that code at every
   corner. At the process codes INL reads 0.091 % at ss_hot against 0.062 %
   at code 8, crosstalk_n4 0.058 % against 0.046 % and the reset step
   75.1 dB at ss_cold against 76.5 dB, all within their limits
   (clean-clone run of 623eb9f, extracted core). The crossing runs in
   these notes ran the pixel decks at code 8. ``make crossings`` now runs
   them at the process code too, and was not run again.

Open
----

Hold settling at t0 = 4 clocks
   The plan asks the S/H to settle a hold to 0.02 % by the strobe at
   t0 = 4 clocks. t0_stream reads -0.128 % at ss_cold and -0.058 % at
   ss_hot in the last clean-clone run, with the dark holds the worst, and
   meets it at tt and ff. The linearity row of that mode, which judges the
   held samples themselves, is met.

Sign-off CPU time
   The last clean-clone run (commit 217213e) took 102.1 CPU-minutes in
   16 min 56 s, within the 20 min and over the budget of 100 CPU-minutes.
   The README lists the earlier runs, which took 87.5 to 306.9 CPU-minutes,
   and the open list (ci_time) the three attempts. The cause is the
   extracted core, about half of every pixel deck, in decks that keep
   reltol 1e-4.

Supply current
   The channel draws 3.12 mA at tt (power, 5.61 mW, extracted core),
   against the plan's budget of 3.0 mA and within the 6 mW limit. The
   preamplifier takes 1.50 mA of it, over its own 1.25 mA budget, for the
   input cascodes and boosters that its noise needed.

Trim residual between the corners
   A die between the corners keeps up to 1.64 % of gain error in the
   production table (trim table runs at ss, tt and ff, extracted core),
   more than the 1 % that gain_trim holds at the corners. Four pins give
   16 codes over a code-8 gain ratio of 1.45 from one crossing of the
   passives against the FETs to the other, which would leave 1.25 %
   halfway in equal steps, and whole units of R0 make the steps 1.5 to
   4.5 % over the corners.

