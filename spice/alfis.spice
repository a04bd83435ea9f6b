* ALFIS channel with its phase generator

.include $ROOT/spice/channel.spice

* phase generator in Icarus, bridged at half supply
.subckt alfis_phase_gen clk rst_n t0_2 t0_1 t0_0
+ restore clamp integrate hold ccd_reset transfer adc_strobe
aadc [t0_2 t0_1 t0_0 rst_n clk] [d_t2 d_t1 d_t0 d_rst_n d_clk] phase_in
aphase [d_t2 d_t1 d_t0 d_rst_n d_clk] [d_strobe d_transfer d_reset d_hold d_integrate d_clamp_n d_restore_n] phase_logic
aclamp d_clamp_n d_clamp phase_invert
arestore d_restore_n d_restore phase_invert
adac [d_strobe d_transfer d_reset d_hold d_integrate d_clamp d_restore]
+ [adc_strobe transfer ccd_reset hold integrate clamp restore] phase_out
.model phase_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model phase_logic d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_gen_cosim.vvp"]
.model phase_invert d_inverter rise_delay=1p fall_delay=1p
.model phase_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends

* channel and phase generator
.subckt alfis vdd vss clk rst_n t0_2 t0_1 t0_0 trim[3] trim[2] trim[1] trim[0] ccd_in out
+ ccd_reset transfer adc_strobe
xphase clk rst_n t0_2 t0_1 t0_0 restore clamp integrate hold ccd_reset transfer adc_strobe alfis_phase_gen
xchannel vdd vss ccd_in out restore clamp integrate hold trim[3] trim[2] trim[1] trim[0] alfis_channel
.ends
