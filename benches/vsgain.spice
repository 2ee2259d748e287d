vsgain: Vs regulator loop gain, codes 0, 27 and 31 under the HS, dummy and CAL loads
* Each case wires vsdac, vsamp and vspass as vsreg does, with the loop broken at vsamp's inn: 1 MH from vs holds
* the operating point and 1 F brings in the test signal, so T = -v(vs) / v(inn).
* Loads: h (ld low, a 200 Ohm bench resistor for the calibrated driver loop), d (ld high, the dummy alone) and
* c (ld and cal high, an 800 Ohm bench resistor for the calibration replica). benches/vsgain.py takes the DC
* gain (at 10 Hz), the crossover and the phase margin from vsgain.dat.

* BENCH REFERENCE
VREFB rb 0 0.60
XRB rb rbs 0 rppd w=2u l=464.2u
VRBS rbs 0 0

VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
VAC ac 0 dc 0 ac 1

* ONE CASE
.subckt vsgain_case iref c0 c1 c2 c3 c4 ld cal vs inn hi ac vdda rload=200
XDAC iref c0 c1 c2 c3 c4 hi vref vdda 0 vsdac
XAMP vref inn g hi vdda 0 vsamp
XPASS g vs ld cal hi vdda 0 vspass
LBRK vs inn 1e6
CBRK inn ac 1
RL vs 0 {rload}
.ends vsgain_case

* CASES
*    iref c0 c1 c2 c3 c4 ld cal vs inn
FH0  0 ih0  VRBS 1
XH0  ih0  lo lo lo lo lo lo lo vsh0 fh0 hi ac vdda vsgain_case rload=200
FH27 0 ih27 VRBS 1
XH27 ih27 hi hi lo hi hi lo lo vsh27 fh27 hi ac vdda vsgain_case rload=200
FH31 0 ih31 VRBS 1
XH31 ih31 hi hi hi hi hi lo lo vsh31 fh31 hi ac vdda vsgain_case rload=200
FD0  0 id0  VRBS 1
XD0  id0  lo lo lo lo lo hi lo vsd0 fd0 hi ac vdda vsgain_case rload=1e9
FD27 0 id27 VRBS 1
XD27 id27 hi hi lo hi hi hi lo vsd27 fd27 hi ac vdda vsgain_case rload=1e9
FD31 0 id31 VRBS 1
XD31 id31 hi hi hi hi hi hi lo vsd31 fd31 hi ac vdda vsgain_case rload=1e9
FC0  0 ic0  VRBS 1
XC0  ic0  lo lo lo lo lo hi hi vsc0 fc0 hi ac vdda vsgain_case rload=800
FC27 0 ic27 VRBS 1
XC27 ic27 hi hi lo hi hi hi hi vsc27 fc27 hi ac vdda vsgain_case rload=800
FC31 0 ic31 VRBS 1
XC31 ic31 hi hi hi hi hi hi hi vsc31 fc31 hi ac vdda vsgain_case rload=800

.control
set num_threads=1
op
foreach case h0 h27 h31 d0 d27 d31 c0 c27 c31
  let vsop = v(vs$case) * 1e3
  echo vs_{$case}_mv = $&vsop
end
ac dec 20 10 1g
foreach case h0 h27 h31 d0 d27 d31 c0 c27 c31
  let tl = -v(vs$case) / v(f$case)
  let gain_$case = db(tl)
  let phase_$case = 180 / pi * cph(tl)
end
set wr_singlescale
set wr_vecnames
wrdata vsgain.dat gain_h0 phase_h0 gain_h27 phase_h27 gain_h31 phase_h31 gain_d0 phase_d0 gain_d27 phase_d27 gain_d31 phase_d31 gain_c0 phase_c0 gain_c27 phase_c27 gain_c31 phase_c31
rusage time
.endc
.end
