vsdac: Vs at every DAC code under the 200 Ohm dummy, one mismatch sample a run
* The regulator runs with en and ld high and cal low, and a DC sweep steps the code from 0 to 31.
.include spice/vsreg.spice

* BENCH REFERENCE
* 0.60 V across a 60 kOhm rppd (10 uA at typical), mirrored by an ideal CCCS into the iref pin.
VREFB rb 0 0.60
XRB rb rbs 0 rppd w=2u l=464.2u
VRBS rbs 0 0
FI 0 iref VRBS 1

VDDA vdda 0 {vdd}
VEN en 0 {vdd}
VLD ld 0 {vdd}
* code bit b = floor(code / 2^b) mod 2, from one swept source (0.25 guards the rounding)
VCODE code 0 0
BC0 c0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor(v(code) / 2 + 0.125))
BC1 c1 0 v = {vdd} * (floor(v(code) / 2 + 0.125) - 2 * floor(v(code) / 4 + 0.0625))
BC2 c2 0 v = {vdd} * (floor(v(code) / 4 + 0.0625) - 2 * floor(v(code) / 8 + 0.03125))
BC3 c3 0 v = {vdd} * (floor(v(code) / 8 + 0.03125) - 2 * floor(v(code) / 16 + 0.015625))
BC4 c4 0 v = {vdd} * (floor(v(code) / 16 + 0.015625) - 2 * floor(v(code) / 32 + 0.0078125))
XREG iref c0 c1 c2 c3 c4 en ld 0 vs vdda 0 vsreg

.control
set num_threads=1
dc VCODE 0 31 1
let vs_code = v(vs)
if length(vs_code) < 32
  echo "vsdac: the sweep stopped before code 31"
  quit 3
end
let step_min_mv = vecmin(vs_code[1,31] - vs_code[0,30]) * 1e3
let lo_err_mv = (vs_code[0] - 0.050) * 1e3
let hi_err_mv = (vs_code[31] - 0.450) * 1e3
let vs0_mv = vs_code[0] * 1e3
let vs27_mv = vs_code[27] * 1e3
let vs31_mv = vs_code[31] * 1e3
echo "step_min_mv = $&step_min_mv"
echo "lo_err_mv = $&lo_err_mv"
echo "hi_err_mv = $&hi_err_mv"
echo "vs0_mv = $&vs0_mv"
echo "vs27_mv = $&vs27_mv"
echo "vs31_mv = $&vs31_mv"
rusage time
.endc
.end
