vsdac: Vs at every DAC code under the 200 Ohm dummy, one mismatch sample a run
* The regulator runs with en and ld high and cal low, and a DC sweep takes the code from 0 to 31.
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
* The sweep steps an index, 24 points a code, and code bit b ramps from its value at one code to the next over
* the points between. A code step taken at once flips up to five bits and sent every point into gmin stepping,
* and a fractional sweep step can lose the last code to rounding.
.func bit(n, w) = floor(n / w) - 2 * floor(n / (2 * w))
.func ramp(x) = min(max((x - floor(x) - 0.02) / 0.96, 0), 1)
.func bitramp(x, w) = bit(floor(x), w) + ramp(x) * (bit(floor(x) + 1, w) - bit(floor(x), w))
VINDEX index 0 0
BC0 c0 0 v = {vdd} * bitramp(v(index) / 24, 1)
BC1 c1 0 v = {vdd} * bitramp(v(index) / 24, 2)
BC2 c2 0 v = {vdd} * bitramp(v(index) / 24, 4)
BC3 c3 0 v = {vdd} * bitramp(v(index) / 24, 8)
BC4 c4 0 v = {vdd} * bitramp(v(index) / 24, 16)
XREG iref c0 c1 c2 c3 c4 en ld 0 vs vdda 0 vsreg

.control
set num_threads=1
dc VINDEX 0 744 1
if length(v(vs)) < 745
  echo "vsdac: the sweep stopped before code 31"
  quit 3
end

* codes sit at every 24th point
let vs_all = v(vs)
let step_min = 1
let k = 1
while k < 32
  let here = vs_all[24 * k]
  let below = vs_all[24 * k - 24]
  if here - below < step_min
    let step_min = here - below
  end
  let k = k + 1
end
let vs_first = vs_all[0]
let vs_last = vs_all[744]
let vs_27 = vs_all[648]
let step_min_mv = step_min * 1e3
let lo_err_mv = (vs_first - 0.050) * 1e3
let hi_err_mv = (vs_last - 0.450) * 1e3
let vs0_mv = vs_first * 1e3
let vs27_mv = vs_27 * 1e3
let vs31_mv = vs_last * 1e3
echo "step_min_mv = $&step_min_mv"
echo "lo_err_mv = $&lo_err_mv"
echo "hi_err_mv = $&hi_err_mv"
echo "vs0_mv = $&vs0_mv"
echo "vs27_mv = $&vs27_mv"
echo "vs31_mv = $&vs31_mv"
rusage time
.endc
.end
