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
| `preamp` | `xschem/preamp.sch` | folded-cascode OTA, Cin, Cf, DC-restore switch |
| `cds_core` | `xschem/cds_core.sch`, drawn in `layout/cds_core.tcl` | Cc and clamp switch, R0 string of 115 res_high_po units with a 4-to-16 tap decoder, MIM Co, NMOS Co reset switch, unity buffer on a two-stage Miller OTA |
| `sample_hold` | `xschem/sample_hold.sch` | bottom-plate flip-around sample-and-hold on a Miller OTA |
| `bias` | `xschem/bias.sch` | constant-gm core with start-up, vref follower, vcm taps |
| `alfis_channel` | `spice/channel.spice` | the four cells, with each OTA loop closed |
| `alfis` | `spice/alfis.spice` | channel plus the phase generator |
| `phase_gen` | `rtl/phase_gen.sv` | phase generator |

## Ports of `alfis`

| Port | Direction | Function |
|------|-----------|----------|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `clk` | in | 40 MHz clock, eight clocks per pixel |
| `rst_n` | in | active-low reset |
| `t0_2` to `t0_0` | in | integration time in clocks (1 to 4, held to that range; 2 is lambda = 1) |
| `trim[3]` to `trim[0]` | in | static tau0 trim code, 2 to 3.5 % of gain per code, higher codes giving less, code 8 at mid-scale |
| `ccd_in` | in | CCD output |
| `out` | out | held sample, for the ADC's 2 pF input |
| `ccd_reset`, `transfer` | out | CCD reset and charge transfer clocks |
| `adc_strobe` | out | ADC sampling strobe, high while `out` is held |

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
| `adc_strobe` | 12 - 2N | ADC samples `out` |

## Results

Every figure comes from the schematic at the typical corner (tt, 1.8 V,
27 C), from `signoff sim signoff/alfis.toml BENCH --corner tt`. The noise of
the clocked channel is an estimate from .noise of its clamp, integrate and
hold networks, not a transient noise run.

| Row | Limit | Figure | Bench |
|-----|-------|--------|-------|
| Untrimmed gain | 0.95 to 1.05 | 0.988 | channel |
| Offset before trim | reported | 1.33 mV | channel |
| Gain error after trim | +/-1 % | +0.065 % at code 8 | trim |
| Gain over temperature with the 27 C code | +/-3 % | +0.065 % | trim |
| Input-referred noise at lambda = 1 | 200 uV rms | 339 uV rms (not met) | noise |
| Reset-step rejection | 40 dB | 52.1 dB | reset_step |
| Crosstalk at t0 = 2 clocks | +/-0.2 % | -0.037 % | crosstalk |
| Crosstalk at t0 = 4 clocks | +/-0.2 % | -0.166 % | crosstalk_n4 |
| INL, 16 levels over 0 to 400 mV | 0.1 % | 0.027 % | inl |
| Supply power | 6 mW | 4.62 mW | power |
| Preamplifier phase margin | 55 degrees | 77.4 degrees | preamp_loop |
| Buffer phase margin | 55 degrees | 66.4 degrees | buffer_loop |
| S/H phase margin | 55 degrees | 58.0 degrees | sample_hold_loop |
| Bias start-up, current ratio | 0.95 to 1.05 | 1.00 | bias_startup |
| Phase generator bench failures | 0 | 0 | phase_bench |
| Unknown outputs after reset | 0 | 0 | phase_reset |

The rows that are not met, at this corner or at the others, stand in
`signoff/pending` with their best figure and their reason. The model, the
phase generator's OpenROAD flow and the drawn core are not built yet and are
listed there too. The design's failures and their fixes are in
`doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Getting started

You need the tools of the machine this project was built on: ngspice 45,
xschem, Icarus Verilog, tclsh 8.6, GNU make, the SKY130 kit in `$PDK_ROOT`
and `signoff`, the project's sign-off command. Only a `signoff run` whose last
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
configuration in `signoff/`. The whole sign-off takes about 6 minutes on 8
cores.

| Target | Action |
|--------|--------|
| `make` | netlist the schematics and compile the phase generator into `build/` |
| `make test` | run the measurement scripts' own tests |
| `make channel` | simulate ten pixels at typical |
| `make signoff` | run every bench at every corner |
| `make clean` | remove `build/` |
