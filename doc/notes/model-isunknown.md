# Model: $isunknown on a concatenation

The replica model gave 0 mV for every code and the calibration ran every SAR to its rail. The model treated its
inputs as unknown, so it held its output at zero.

## Cause

Icarus Verilog (13.0, `iverilog -g2012`) returns 1 from `$isunknown({pu, pd, half, sel})` even when every bit is
0 or 1. On a single vector the function answers correctly. We checked it with a four-line module:
`$isunknown({pu, pd})` printed 1 while `$isunknown(pu) || $isunknown(pd)` printed 0.

## Fix

Every model file tests a concatenation with a reduction instead, `(^{pu, pd}) === 1'bx`, which is unknown exactly
when some bit is X or Z. A single vector keeps `$isunknown`. The same applies to the check for unknown outputs in
`model/lane_model.sv`, which would otherwise fire on every clock.
