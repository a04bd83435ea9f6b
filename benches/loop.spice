* Channel with static phases for loop-gain probes

.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}

* phase levels, set by the deck
vrestore restore 0 {vdd * restore_on}
vclamp clamp 0 {vdd * clamp_on}
vintegrate integrate 0 {vdd * integrate_on}
vhold hold 0 {vdd * hold_on}

* static trim pins
vtr3 trim_3 0 {vdd * (floor(trim_code / 8))}
vtr2 trim_2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtr1 trim_1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtr0 trim_0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* CCD at its reset level through 2 kOhm
vccd ccd_source 0 dc 1.0 ac {ccd_ac}
xrs ccd_source ccd_in 0 sky130_fd_pr__res_high_po w=1 l=4.99

* ADC input
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
