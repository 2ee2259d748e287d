# Model: serial delay short by 1.2 ns

The first budget printed a CLK[3]-to-pad latency of 0.24 ns for the model against 1.42 ns for the transistor lane
at tt (`python3 benches/model.py --compare`, a scratch run whose regulator, replica and comparator figures were
stand-ins, which the latency does not use). The eye was not affected, because the model's receiver samples at its
own main cursor, but every time in the model after a word left the logic was early.

## Cause

The model took the delay of the predriver and driver (d input to the pads, 243 ps) as the whole serial path and
launched bit 0 at the aligner's CLK[3] capture. Bit 0 in fact rides P5, which starts on CLK[5], 2 UI after the
capture, and the clock buffer, pulse generator and pulse-AND mux sit before the predriver.

## Fix

`model/measure.py` now measures the serial path from the CLK[5] pin to the pads' zero crossing through clkbuf,
pulsegen, mux8, predrv and slvs_drv (619 ps at tt), and `model/serpath_model.sv` launches bit 0 6 UI after the
wclk edge that captures the word, plus that delay. The next comparison at tt gave 1.42 ns for the model and
1.43 ns for the transistor lane (`signoff sim` of bench modelcmp, corner tt, schematic).
