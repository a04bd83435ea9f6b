# ALFIS

ALFIS is a correlated-double-sampling (CDS) front end for the CCD of an
intraoral dental X-ray sensor. It reads 5 Mpixel/s with a gain of 1.0 on
SKY130 1.8 V devices, at 1.71 to 1.89 V and 0 to 70 C, and drives the 2 pF
input of the sensor's ADC.

The channel uses improved CDS. The clamp holds the filter input at the
reference level, and as the clamp ends a switch resets Co to that reference.
The RC filter then integrates the video step over t0 alone, so the gain is
1 - exp(-lambda) with lambda = t0/tau0, and noise per unit of signal is least
near lambda = 1. Pixel crosstalk and the CCD's reset kTC cancel.

## Block diagram

```
            2 kOhm                 Cc          R0 string          unity
 CCD out ---/\/\/---+-- Cin --+-- [OTA] --||--+-- /\/\/ --+--------[buffer]--+
                    |         |  preamp      X|    (trim) |Y          |      |
                    |      restore, Cf     clamp        Co, reset     |      |
                    |                        to vref    to vref       |      |
                                                                      |      |
   ADC (2 pF) <--- [S/H OTA, bottom-plate flip-around, Cs] <---------+      |
                                                                             |
   bias: constant-gm core with start-up, vref follower, vcm taps             |
   phase_gen (40 MHz): restore, clamp, integrate, hold, ccd_reset,           |
                       transfer, adc_strobe                                  |
```

Every analog block is a transistor-level xschem schematic on the kit's
devices. The phase generator is synthesisable SystemVerilog and runs inside
ngspice through d_cosim and Icarus in every channel bench.

| Cell | Schematic | Contents |
|------|-----------|----------|
| `preamp` | `xschem/preamp.sch` | folded-cascode OTA with input cascodes and gain boosters, Cin, Cf, DC-restore switch |
| `cds_core` | `xschem/cds_core.sch`, drawn in `layout/cds_core.tcl` | Cc and clamp switch, R0 string of 116 res_high_po units with a 4-to-16 tap decoder, MIM Co, NMOS Co reset switch, unity buffer on a two-stage Miller OTA |
| `sample_hold` | `xschem/sample_hold.sch` | bottom-plate flip-around sample-and-hold on a Miller OTA, whose Cs is emptied as tracking starts and sampled against a local follower of vcm_sh |
| `bias` | `xschem/bias.sch` | constant-gm core with start-up, vref follower, vcm taps |
| `alfis_channel` | `spice/channel.spice` | the four cells, with each OTA loop closed |
| `alfis` | `spice/alfis.spice` | channel plus the phase generator |
| `phase_gen` | `rtl/phase_gen.sv` | phase generator, with its OpenROAD configuration in `flow/` |
| `alfis_model` | `model/alfis_model.sv` | real-number model of the channel around `phase_gen` |

## Ports of `alfis`

| Port | Direction | Function |
|------|-----------|----------|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `clk` | in | 40 MHz clock, eight clocks per pixel |
| `rst_n` | in | active-low reset |
| `t0_2` to `t0_0` | in | integration time in clocks (1 to 4, held to that range; 2 is lambda = 1) |
| `trim[3]` to `trim[0]` | in | static tau0 trim code, 1.5 to 4.5 % of gain per code over the corners (trim table runs, extracted core), higher codes giving less, code 8 at mid-scale |
| `ccd_in` | in | CCD output |
| `out` | out | held sample, into a 2 pF capacitor that stays connected |
| `ccd_reset`, `transfer` | out | CCD reset and charge transfer clocks |
| `adc_strobe` | out | ADC sampling strobe, the last half-step of the hold: the ADC samples `out` at its rising edge, since it falls with hold |

## Phases

A pixel is 200 ns, in 16 half-steps of 12.5 ns numbered from 0, and N is
the t0 code. Restore overlaps the clamp, and tracking starts inside the
clamp's last half-step, so the charge that the last held sample leaves on Cs
settles while Y is still held. Phases that must not overlap are at least
12.5 ns apart.

| Phase | Half-steps | Function |
|-------|-----------|----------|
| `restore` | 1 to 12 - 2N | reset the preamplifier's Cf |
| `ccd_reset` | 1 | reset the CCD's sense node |
| `clamp` | 3 to 14 - 2N | clamp X and reset Co to vref, both released on one edge |
| `transfer` | 16 - 2N | move the charge onto the sense node |
| `integrate` | 14 - 2N to 15 | S/H tracks the buffer, from inside the clamp to the end of the pixel, while R0 integrates onto Co |
| `hold` | 1 to 12 - 2N | S/H flips Cs around its OTA and holds `out` |
| `adc_strobe` | 12 - 2N | last half-step of the hold: the ADC samples `out` at its rising edge, since it falls with hold |

## Results

The figures below are the worst over the five corners of the specification
(tt at 1.8 V and 27 C; ss only at 1.71 V and ff only at 1.89 V, each at 0
and 70 C), from `signoff run signoff/alfis.toml` in the clean-clone
`.ci/run` of commit 912859f. The run simulates the preamplifier, the S/H
and the bias block from their schematics and the CDS core from its
extracted layout, which is how the channel is signed off. Every figure
holds with `out` driving a 2 pF capacitor that stays connected, as in every
bench; an ADC that switches onto `out` a sampling capacitor holding its
previous sample fails the crosstalk limit (no bench runs such an ADC). The
trim rows pick the code at 27 C and the corner's own supply. The pixel rows
run at the trim code of the process corner, 1 at ss, 8 at tt and 14 at ff,
which is the code that the trim search picks at every corner. Noise of the
clocked channel is an estimate from .noise of its switch-phase networks,
referred by the transient gain, not a transient noise run, and leaves out
vref's noise below 100 kHz, which the datasheet's noise budget gives. The
datasheet gives every corner.

| Row | Limit | Worst, extracted core | Bench |
|-----|-------|-----------------------|-------|
| Untrimmed gain at tt | 0.95 to 1.05 | 0.995 | channel |
| Untrimmed gain | 0.75 to 1.25 | 0.818 to 1.177 | channel |
| Offset before trim | reported | -37.4 to -13.2 mV | channel |
| Gain error after trim, 27 C | +/-1 % | -0.47 to +0.81 % | trim |
| Gain error after trim, mismatch samples at tt | +/-1 % | -0.70 to -0.18 % | trim |
| Gain over temperature with the 27 C code | +/-3 % | -2.04 to +1.81 % | trim |
| Trim code less the process corner's code | 0 | 0 | trim (trim_on_process_code) |
| Input-referred noise at lambda = 1 | 200 uV rms | 135.3 to 182.5 uV | noise |
| Reset-step rejection | 40 dB | 75.8 dB | reset_step |
| Crosstalk at t0 = 1 clock | +/-0.2 % | -0.038 % | t0_stream (crosstalk_n1) |
| Crosstalk at t0 = 2 clocks | +/-0.2 % | -0.020 % | crosstalk |
| Crosstalk at t0 = 4 clocks | +/-0.2 % | +0.058 % | t0_stream (crosstalk_n4) |
| INL, 16 levels over 0 to 400 mV | 0.1 % | 0.091 % | inl |
| INL at t0 = 4 clocks, 0 to 292 mV | 0.1 % | 0.073 % | t0_stream (inl_n4) |
| Supply rejection, 10 mV at 1.37 MHz | 40 dB | 25.3 dB (not met, in `signoff/pending`) | supply_rejection |
| Supply power at tt | 6 mW | 5.61 mW | power |
| Preamplifier phase margin | 55 degrees | 62.9 degrees | preamp_loop |
| Buffer phase margin | 55 degrees | 59.5 degrees | buffer_loop |
| S/H phase margin | 55 degrees | 65.2 degrees | sample_hold_loop |
| Margin of the local loops | 55 degrees | 61.8 degrees | local_loops |
| Bias start-up, current ratio | 0.95 to 1.05 | 0.984 | bias_startup |
| Model gain against transistors at tt | +/-1 % | -0.11 % | model |
| Model gain at tt | 0.95 to 1.05 | 0.995 | model |
| Phase bench failures, around the model | 0 | 0 | phase_bench |
| Unknown outputs after reset | 0 | 0 | phase_reset |
| Routed phase generator, setup slack | 0 ns | 1.697 ns | phase_flow |
| Routed phase generator, hold slack | 0 ns | 0.247 ns | phase_flow |
| Routed phase generator, DRC and antenna violations | 0 | 0 | phase_flow |

The drawn core passes `signoff run signoff/cds_core.toml` on its own: DRC
with zero errors, LVS matched, and INL of the extracted core alone of
0.049 to 0.090 % (core_inl, at most 0.1 %, worst at ss_hot). It covers
59,412 um2 with 2,215 fF of extracted wiring capacitance (the sum of the
capacitors in the core's extraction in that run).

![Drawn CDS core](doc/cds_core_layout.png)

The core holds Cc (ten MIM units) and Co (one unit) in one common-centroid
array with dummies at the lower left, then the tap column with the decoder
at its foot and the tap switches and Co reset switch in their isolated
p-well, and the buffer OTA with its gate filters along the top. The R0
units lie in lanes to the right of the tap switches, in common centroid
inside a ring of dummies, and every tap runs straight across to its switch.
`make layout` draws it under `build/` and `make layout-png` renders the
picture.

The model rows take the extracted core, and the phase generator's rows come
from Icarus and from the stock OpenROAD flow, so they have no schematic
column. The rows not met stand in `signoff/pending` with their reason. Of
the crossings run outside the sign-off, a die of fast FETs with res and cap
low trimmed at 27 C and 1.8 V reads -0.02 to +0.81 % from 1.71 to 1.89 V at
27 C and -2.45 % at 1.71 V and 70 C (gain_trim_supply and
gain_temp_low_supply, `make crossings`, extracted core). The datasheet,
with the error budget, the t0 modes and the production trim table, is
`doc/datasheet.rst`. The design's failures and their fixes are in
`doc/design_notes.rst`, and the review of the plan in
`doc/design_review.rst`.

## Model

`model/alfis_model.sv` models the channel in real numbers for the sensor
chip's simulations. It runs `phase_gen` itself and reads its parameters
from a file that the model bench writes at each corner from block runs:

```
signoff sim signoff/alfis.toml model --corner tt
```

The bench leaves `model_parameters.txt` in its run folder, beside the model's
and the transistors' held samples of the same 17 pixels (a dark pixel, then
16 levels from 0 to 400 mV). Pass the file to
your simulator as `+model_parameters=PATH`, and add `+model_noise=1
+model_seed=N` for the noise terms. `benches/rtl/model_tb.sv` shows the
pins in use.

## Getting started

You need the tools of the machine this project was built on: ngspice 45,
xschem, Icarus Verilog, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts
in `$FLOW_HOME`, KLayout with its Python module and gnuplot (for the
pictures only), tclsh 8.6, GNU make, the SKY130 kit in `$PDK_ROOT` and
`signoff`, the project's sign-off command. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is
on the pending list.

Run the channel at typical and print its held output samples:

```
make channel
```

Build everything and pass the tests:

```
make test
```

`.ci/run` does both on a fresh machine and then runs `signoff run` on every
configuration in `signoff/`. Its last clean-clone run (commit 217213e, 8
cores, empty HOME) took 16 min 56 s and 102.1 CPU-minutes (user 100.3,
system 1.8, as `time` reports), within the 20 minutes and over the 100
CPU-minutes of the budget. The runs of 9e7f4d6, 53b755a, c7fb06d and
912859f, with code 14 at 110 units of R0 as in it, took 19 min 0 s with
114.7, 18 min 5 s with 113.1, 17 min 10 s with 104.8 and 18 min 2 s with
110.2. The runs of d8a0903, 623eb9f, c5b798e, c37dc67 and e3c86b5, with the
same decks and code 14 at 112 units, took 18 min 54 s with 120.7
CPU-minutes, 22 min 46 s with 141.6, 19 min 56 s with 119.7, 17 min 43 s
with 108.0 and 16 min 57 s with 104.3. Six runs before them on that drawing
(commits 82e92c7, 0af1c9f, 13d0b10, c6bc966, eb5a16e and 355209f) took
17 min 6 s with 99.7 CPU-minutes, 18 min 31 s with 107.4, 19 min 46 s with
118.5, 20 min 51 s with 120.8, 24 min 10 s with 144.2 and 25 min 8 s with
155.4. Runs of earlier drawings took 87.5 to 111.3 CPU-minutes, and one
306.9 (commit dd707dd), so the CPU time stays in `signoff/pending`
(ci_time) until it holds run after run.

| Target | Action |
|--------|--------|
| `make` | netlist the schematics, compile the phase generator and draw the core into `build/` |
| `make layout` | draw the CDS core in Magic |
| `make layout-png` | render the drawn core into `doc/cds_core_layout.png` |
| `make test` | run the measurement scripts' own tests |
| `make channel` | simulate ten pixels at typical |
| `make signoff` | run every bench at every corner |
| `make crossings` | run each block's shortest bench, the trim at 0, 27 and 70 C where the passives cross the FETs, and the 1.8 V code at fast FETs at 1.71 and 1.89 V, 27 C, and at 1.71 V and 70 C, at the crossings of the ranges (outside the sign-off) |
| `make flow` | route and time the phase generator in the stock OpenROAD flow |
| `make -j5 records` | run the lambda sweep at every corner and the trim table runs (outside the sign-off, about an hour) |
| `make plots` | draw the datasheet's plots from the records at tt |
| `make clean` | remove `build/` |
