Phase generator alone, dumped like a pixel deck
.param vdd=1.8
.include $ROOT/spice/alfis.spice

* clock, reset and t0 = 2 clocks
vclk clk 0 pulse(0 1.8 24.5n 1n 1n 11.5n 25n)
vrst rst_n 0 pwl(0 0 190n 0 191n 1.8)
vt02 t0_2 0 0
vt01 t0_1 0 1.8
vt00 t0_0 0 0
xphase clk rst_n t0_2 t0_1 t0_0 restore clamp integrate hold ccd_reset transfer adc_strobe alfis_phase_gen

.control
tran 0.5n 1000n
let out = v(hold)
let strobe = v(adc_strobe)
let transfer = v(transfer)
let video = time * 0
let reset = time * 0
let reference = time * 0
set wr_singlescale
set wr_vecnames
wrdata phases.txt out strobe transfer video reset reference
.endc
.end
