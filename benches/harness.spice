* Pixel-stream testbench around the whole channel

.include $ROOT/benches/stream_harness.spice

* static t0 pins
vt02 t0_2 0 {vdd * (floor(t0_code / 4))}
vt01 t0_1 0 {vdd * (floor(t0_code / 2) - 2 * floor(t0_code / 4))}
vt00 t0_0 0 {vdd * (t0_code - 2 * floor(t0_code / 2))}
