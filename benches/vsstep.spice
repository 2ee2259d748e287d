vsstep: Vs regulator settling from the high-speed request, codes 0, 27 and 31, from 0 V and from VDD
* signoff supplies the corner's models, temperature and .param vdd, and the cells vsdac, vsamp and vspass.
* Six independent regulators, each with its own bench reference current, run in one transient:
*   xu0, xu27, xu31: Vs starts at 0 V (cases 0_up, 27_up, 31_up); xd0, xd27, xd31: Vs starts at VDD (0_dn ...).
* Everything else starts from the operating point with en and ld low (.ic holds only the vs nodes).
* At 10 ns the high-speed request raises reg_en and reg_ld together; at 210 ns the handover drops reg_ld and
* switches on the driver load on one instant, as the sequencer does on a wclk edge. Until the driver is simulated
* here, a 200 Ohm bench resistor through an ideal switch stands in for the driver loop (50 pull-up + 100 far end
* + 50 pull-down). Edges: 50 ps 20-80 % (a linear ramp of 83 ps 0-100 %).
* Figures: settle_ns, the worst over the six cases of the time from the request after which Vs stays within one
* LSB (12.9 mV) of its final value (the value at the end of the run), counted over the window up to the handover;
* handover_mv, the worst deviation of Vs from its final value after the handover; and the same per case.
* A case whose Vs is still outside the band at the handover has no settling time: the deck says so and exits 3.
* Budget: one transient of 410 ns with six regulators in one matrix, about 6 CPU-minutes a corner.
.include spice/vsreg.spice

.param tr=83p treq=10n thand=210n

* Bench reference: 0.60 V across a 60 kOhm rppd (10 uA at typical), mirrored by ideal CCCSs into each iref pin.
VREFB rb 0 0.60
XRB rb rbs 0 rppd w=2u l=464.2u
VRBS rbs 0 0
FI1 0 i1 VRBS 1
FI2 0 i2 VRBS 1
FI3 0 i3 VRBS 1
FI4 0 i4 VRBS 1
FI5 0 i5 VRBS 1
FI6 0 i6 VRBS 1

VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
* reg_en and reg_ld rise at the request; reg_ld falls at the handover; hs switches on the driver load.
VEN en 0 PWL(0 0 {treq} 0 {treq+tr} {vdd})
VLD ld 0 PWL(0 0 {treq} 0 {treq+tr} {vdd} {thand} {vdd} {thand+tr} 0)
VHS hs 0 PWL(0 0 {thand} 0 {thand+tr} 1)

*        iref c0 c1 c2 c3 c4 en ld vs    vdda vss
XU0  i1 lo lo lo lo lo en ld vs0_up  vdda 0 vsreg
XU27 i2 hi hi lo hi hi en ld vs27_up vdda 0 vsreg
XU31 i3 hi hi hi hi hi en ld vs31_up vdda 0 vsreg
XD0  i4 lo lo lo lo lo en ld vs0_dn  vdda 0 vsreg
XD27 i5 hi hi lo hi hi en ld vs27_dn vdda 0 vsreg
XD31 i6 hi hi hi hi hi en ld vs31_dn vdda 0 vsreg

* Driver loop stand-ins: 200 Ohm through an ideal switch closed by hs.
.model swdrv sw vt=0.5 vh=0 ron=1m roff=1e12
SU0  vs0_up  lu0  hs 0 swdrv
RU0  lu0  0 200
SU27 vs27_up lu27 hs 0 swdrv
RU27 lu27 0 200
SU31 vs31_up lu31 hs 0 swdrv
RU31 lu31 0 200
SD0  vs0_dn  ld0  hs 0 swdrv
RD0  ld0  0 200
SD27 vs27_dn ld27 hs 0 swdrv
RD27 ld27 0 200
SD31 vs31_dn ld31 hs 0 swdrv
RD31 ld31 0 200

.ic v(vs0_up)=0 v(vs27_up)=0 v(vs31_up)=0 v(vs0_dn)={vdd} v(vs27_dn)={vdd} v(vs31_dn)={vdd}
.tran 0.05n 410n

.control
set num_threads=1
run
linearize
let band = 12.9e-3
let t0 = 10e-9
let th = 210e-9
let tend = 410e-9
let npts = length(time)
let dt = time[1] - time[0]
let kh = floor((th - time[0]) / dt + 0.5)
let k0 = floor((t0 - time[0]) / dt + 0.5)
let kend = npts - 1
let worst_settle = 0
let worst_hand = 0
let bad = 0
foreach case 0_up 27_up 31_up 0_dn 27_dn 31_dn
  let vv = v(vs$case)
  let vfin = vv[kend]
  let err = abs(vv - vfin)
  * settling: the last sample of the window [request, handover] outside the band
  let k = kh
  let found = 0
  while k >= k0
    if err[k] > band
      let found = 1
      break
    end
    let k = k - 1
  end
  let casebad = 0
  if found = 0
    let ts = 0
  else
    if k = kh
      echo "vsstep: case $case is still outside one LSB of its final value at the handover"
      let bad = 1
      let casebad = 1
      let ts = 0
    else
      * interpolate the crossing between sample k (outside) and k+1 (inside)
      let ka = k + 1
      let frac = (err[k] - band) / (err[k] - err[ka])
      let ts = (time[k] + frac * dt - t0) * 1e9
    end
  end
  * handover: worst deviation from the final value after the handover
  let dev = 0
  let k = kh
  while k <= kend
    if err[k] > dev
      let dev = err[k]
    end
    let k = k + 1
  end
  let devmv = dev * 1e3
  let vfinmv = vfin * 1e3
  if casebad = 0
    echo settle{$case}_ns = $&ts
  end
  echo handover{$case}_mv = $&devmv
  echo vsfinal{$case}_mv = $&vfinmv
  if ts > worst_settle
    let worst_settle = ts
  end
  if dev > worst_hand
    let worst_hand = dev
  end
end
let worst_hand_mv = worst_hand * 1e3
if bad = 1
  echo "vsstep: settle_ns not measured (a case did not settle inside the window)"
  echo "handover_mv = $&worst_hand_mv"
  quit 3
end
echo "settle_ns = $&worst_settle"
echo "handover_mv = $&worst_hand_mv"
.endc
.end
