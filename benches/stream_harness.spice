* Pixel-stream testbench around the whole channel, t0 pins left open

.include $ROOT/spice/alfis.spice
.include $ROOT/benches/ccd.spice

* supply
vdd vdd 0 {vdd}

* 40 MHz clock, 1 ns edges, rising through half supply at every 25 ns
vclk clk 0 pulse(0 {vdd} 24.5n 1n 1n 11.5n 25n)

* Breakpoints 1 ps past every mid-supply clock crossing and past the phase
* edges that follow it, so each bridge sees its edge at the same instant in
* every pixel. Without them the detection moves with the time step by up
* to 0.5 ns, and Y, still settling at the sample, moves the held sample by
* up to 1 mV. Each marker is a triangle with one corner at each mark,
* because a pulse adds a pair of breakpoints 1 ps apart at each edge and
* more in mid-period, and the steps after them took 40 % of the time points.
vmark_clock mark_clock 0 pwl(0 0 25.001n 0 37.501n 1 50.001n 0) r=25.001n
vmark_phase mark_phase 0 pwl(0 0 25.113n 0 37.613n 1 50.113n 0) r=25.113n

* reset until 190 ns, so pixel 0 starts at 200 ns
vrst rst_n 0 pwl(0 0 190n 0 191n {vdd})

* static trim pins
vtr3 trim_3 0 {vdd * (floor(trim_code / 8))}
vtr2 trim_2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtr1 trim_1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtr0 trim_0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* sensor and channel
xccd 0 ccd_reset transfer reset_level video_level ccd_in ccd_model
xdut vdd 0 clk rst_n t0_2 t0_1 t0_0 trim_3 trim_2 trim_1 trim_0 ccd_in out
+ ccd_reset transfer adc_strobe alfis

* ADC input
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
