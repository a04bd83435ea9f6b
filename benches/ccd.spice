* CCD output stage model

* The floating diffusion shows the reset feedthrough while ccd_reset is
* high, then its reset level, then drops by the video level once transfer
* has pulsed; the next ccd_reset clears it. Edges are 1 ns and the source
* impedance is a 2 kOhm kit resistor.
.subckt ccd_model vss ccd_reset transfer reset_level video_level ccd_out
vone one vss {vdd}
aph [one ccd_reset transfer] [d_one d_reset d_transfer] ccd_in_bridge
avid d_one d_transfer null d_reset d_video null ccd_latch
aout [d_video d_reset] [video reset] ccd_out_bridge
bsource source vss v = 1.0 + v(reset_level) + 0.1 * v(reset) - v(video_level) * v(video)
xrs source ccd_out vss sky130_fd_pr__res_high_po w=1 l=4.99
.model ccd_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ccd_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model ccd_out_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.ends
