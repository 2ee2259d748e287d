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

* CODE PATH
* The sweep steps an index, 12 points a code after one extra point at code 0, and code bit b ramps from its value at one
* code to the next over the points between. A code step taken at once flips up to five bits and sends Newton into
* gmin stepping, and a fractional sweep step can lose the last code to rounding.
.func bit(n, w) = floor(n / w) - 2 * floor(n / (2 * w))
.func ramp(x) = min(max((x - floor(x) - 0.02) / 0.96, 0), 1)
.func bitramp(x, w) = bit(floor(x), w) + ramp(x) * (bit(floor(x) + 1, w) - bit(floor(x), w))
.func code(i) = max(i - 1, 0) / 12
.func between(i) = min(min(12 * (code(i) - floor(code(i))), 12 * (floor(code(i)) + 1 - code(i))), 1)
VINDEX index 0 0
BC0 c0 0 v = {vdd} * bitramp(code(v(index)), 1)
BC1 c1 0 v = {vdd} * bitramp(code(v(index)), 2)
BC2 c2 0 v = {vdd} * bitramp(code(v(index)), 4)
BC3 c3 0 v = {vdd} * bitramp(code(v(index)), 8)
BC4 c4 0 v = {vdd} * bitramp(code(v(index)), 16)
XREG iref c0 c1 c2 c3 c4 en ld 0 vs vdda 0 vsreg

* DUMP-SWITCH GUIDES
* On a ramped bit the DAC's dump-switch inverter snaps over within one sweep point and its switch node swings from
* rail to rail, which sent a few points a sample into gmin stepping from scratch. Between codes each inverter output
* is pulled towards the inverse of its input through 100 Ohm. The pull is exactly zero at the codes, where Vs is
* read, so the figures are those of the regulator alone.
BCB0 xreg.xdac.cb0 0 I = 10m * between(v(index)) * (v(xreg.xdac.cb0) - {vdd} + v(c0))
BCB1 xreg.xdac.cb1 0 I = 10m * between(v(index)) * (v(xreg.xdac.cb1) - {vdd} + v(c1))
BCB2 xreg.xdac.cb2 0 I = 10m * between(v(index)) * (v(xreg.xdac.cb2) - {vdd} + v(c2))
BCB3 xreg.xdac.cb3 0 I = 10m * between(v(index)) * (v(xreg.xdac.cb3) - {vdd} + v(c3))
BCB4 xreg.xdac.cb4 0 I = 10m * between(v(index)) * (v(xreg.xdac.cb4) - {vdd} + v(c4))

* Code 0 at tt, without which the first point goes through gmin stepping. A second point at code 0 solves it again
* from the first, as tightly as every later code is solved from the ramp before it.
.nodeset v(iref)=0.53 v(vs)=0.053 v(xreg.vref)=0.05 v(xreg.g)=0.73 v(xreg.xdac.pg)=0.62
+ v(xreg.xamp.nbr)=0.35 v(xreg.xamp.pb)=0.74 v(xreg.xamp.ncas)=0.52 v(xreg.xamp.t)=0.61 v(xreg.xamp.x)=0.37
+ v(xreg.xamp.y)=0.55

.control
set num_threads=1
dc VINDEX 0 373 1
if length(v(vs)) < 374
  echo "vsdac: the sweep stopped before code 31"
  quit 3
end

* If the DAC's cb nets are renamed, each guide sits alone on a new net, and the sweep falls back on gmin stepping
* (Vs at code 31 came out 14 uV off in a trial). Each inverter pulls its output a few mV off the guide's target
* between codes, whereas a net that only its guide drives sits on the target, or floats at the codes.
foreach b 0 1 2 3 4
  let off = vecmax(abs(v(xreg.xdac.cb$b) - v(vdda) + v(c$b)))
  if off < 0.5e-3
    echo "vsdac: the guide on cb$b drives no inverter"
    quit 3
  end
  if off > 0.1
    echo "vsdac: the guide on cb$b drives no inverter"
    quit 3
  end
end

* code k sits at point 1 + 12 k
let vs_all = v(vs)
let step_min = 1
let k = 1
while k < 32
  let here = vs_all[1 + 12 * k]
  let below = vs_all[12 * k - 11]
  if here - below < step_min
    let step_min = here - below
  end
  let k = k + 1
end
let vs_first = vs_all[1]
let vs_last = vs_all[373]
let vs_27 = vs_all[325]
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
