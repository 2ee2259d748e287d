vsdac: Vs at every DAC code under the 200 Ohm load-enable dummy, one mismatch sample a run
* signoff supplies the corner's models (with mismatch sections for the sampled runs), temperature and .param vdd,
* and the cells vsdac, vsamp and vspass; the deck takes the vsreg parent from the project.
* The regulator runs with en = 1 and ld = 1 (the 200 Ohm dummy as its load). The code pins are driven by voltage
* sources; the control block sets code 0..31 in turn, solves the operating point at each and records Vs.
* Figures: step_min_mv, the smallest step between adjacent codes (untrimmed; at least 1 mV for a monotonic DAC);
* lo_err_mv = Vs(code 0) - 50 mV; hi_err_mv = Vs(code 31) - 450 mV; vs0_mv, vs27_mv, vs31_mv.
* A code whose operating point does not solve has no figure: the deck says so and exits 3.
* Budget: 33 operating points, a few CPU-seconds a run.
.include spice/vsreg.spice

* Bench reference: 0.60 V across a 60 kOhm rppd (10 uA at typical), mirrored by an ideal CCCS into the iref pin.
VREFB rb 0 0.60
XRB rb rbs 0 rppd w=2u l=464.2u
VRBS rbs 0 0
FI 0 iref VRBS 1

VDDA vdda 0 {vdd}
VEN en 0 {vdd}
VLD ld 0 {vdd}
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
XREG iref c0 c1 c2 c3 c4 en ld vs vdda 0 vsreg

.control
set num_threads=1
op
set prevop = $curplot
* results live in their own plot; each op makes a new plot, read back by name
setplot new
set resplot = $curplot
let vhi = {$prevop}.vdda
let vs_code = vector(32)
let k = 0
while k < 32
  let u0 = vhi * (k % 2)
  let u1 = vhi * (floor(k / 2) % 2)
  let u2 = vhi * (floor(k / 4) % 2)
  let u3 = vhi * (floor(k / 8) % 2)
  let u4 = vhi * (floor(k / 16) % 2)
  alter VC0 dc = $&u0
  alter VC1 dc = $&u1
  alter VC2 dc = $&u2
  alter VC3 dc = $&u3
  alter VC4 dc = $&u4
  op
  set lastop = $curplot
  setplot $resplot
  strcmp samep $lastop $prevop
  if $samep = 0
    echo "vsdac: no operating point at code $&k"
    quit 3
  end
  set prevop = $lastop
  let vs_code[k] = {$lastop}.vs
  let k = k + 1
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
.endc
.end
