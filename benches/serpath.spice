* serpath: clock buffers, pulse generators, aligner and pulse-AND mux of the crislane serialiser
*
* Eight phases from 50 Ohm sources (0-vdd, 50 ps 20-80 % edges, i.e. 83.3 ps linear 0-100 % ramps; phase k
* rises at k UI, UI = 400 ps, period 3.2 ns) into 8 clkbuf; 8 pulsegen (P_k: cka = CK[k], ckb = CK[k+1]);
* the aligner on CK3/CK7 from two more clkbuf on the ck3/ck7 pins (so the eight phases carry equal loads); mux8 with pulse p<k> paired with data d<k>/db<k>, where aligner bit i feeds mux
* index (i+5) mod 8 (bit i rides pulse P_((i+5) mod 8)).
* The byte b<7:0> comes from ideal PWL sources standing in for ser2to1: each byte is launched 100 ps after a
* CLK[7] rising edge at the source (50 % point), with 83.3 ps ramps. Pattern (LSB = b0), a fixed PRBS7 run
* (x^7 + x^6 + 1, seed 0x7F, bits taken LSB first): held before the first launch 0x40, then 12 counted bytes
* 0x30 0x14 0x4F 0x34 0x57 0xBE 0x70 0x24 0x5B 0x7B 0x63 0xE9 (the PWL points below spell exactly these).
* Expected bits are read back from the b sources at each capturing CLK[3] pin edge, so the check does not
* trust this list.
*
* Prints: bit_errors, bits (12 bytes x 8, every bit checked on the sign of serp - serm at the middle of its UI), skew_ps (worst spread of the clkbuf output delays, rising and
* falling edges), duty_err_pct (worst |high time / period - 50 %|), pulse_width_err_ps (worst |width - 400 ps|
* at 50 %), tcq_ps (worst ck-to-q/qb of the 12 aligner flops over every transition of the run),
* ck3_to_serp_ps (worst, over bytes whose bit 0 differs from the bit before, of CLK[3] pin 50 % to the
* serp - serm zero crossing that starts bit 0), mux_swing_low_mv (highest low level of the ratioed nodes at
* the middle of each pulse), cross_dev_mv (worst distance of the serp/serm crossing from vdd/2), and the mean power of each block
* group from its own supply over 8 whole periods: p_clkbuf_mw, p_pulsegen_mw, p_aligner_mw, p_mux_mw.
* A measure that finds no edge is an ngspice error and voids the run.
* CPU: about 2.5 minutes a corner (one thread); 45 ns of transient.

* supplies: one source per block group so each group's power is measured alone; vdd is the bench reference
vdd vdd 0 {vdd}
vddck vdck 0 {vdd}
vddpg vdpg 0 {vdd}
vddal vdal 0 {vdd}
vddmx vdmx 0 {vdd}

* eight phases, 50 Ohm sources; phases 4-7 start high (CK[k+4] = not CK[k])
.param t0=0.2n ui=0.4n tr=83.33p pw={1.6n-83.33p}
vs0 s0 0 pulse(0 {vdd} {t0+0*ui} {tr} {tr} {pw} 3.2n)
vs1 s1 0 pulse(0 {vdd} {t0+1*ui} {tr} {tr} {pw} 3.2n)
vs2 s2 0 pulse(0 {vdd} {t0+2*ui} {tr} {tr} {pw} 3.2n)
vs3 s3 0 pulse(0 {vdd} {t0+3*ui} {tr} {tr} {pw} 3.2n)
vs4 s4 0 pulse({vdd} 0 {t0+0*ui} {tr} {tr} {pw} 3.2n)
vs5 s5 0 pulse({vdd} 0 {t0+1*ui} {tr} {tr} {pw} 3.2n)
vs6 s6 0 pulse({vdd} 0 {t0+2*ui} {tr} {tr} {pw} 3.2n)
vs7 s7 0 pulse({vdd} 0 {t0+3*ui} {tr} {tr} {pw} 3.2n)
rs0 s0 ckin0 50
rs1 s1 ckin1 50
rs2 s2 ckin2 50
rs3 s3 ckin3 50
rs4 s4 ckin4 50
rs5 s5 ckin5 50
rs6 s6 ckin6 50
rs7 s7 ckin7 50

* clock buffers
xcb0 ckin0 ck0 vdck 0 clkbuf
xcb1 ckin1 ck1 vdck 0 clkbuf
xcb2 ckin2 ck2 vdck 0 clkbuf
xcb3 ckin3 ck3 vdck 0 clkbuf
xcb4 ckin4 ck4 vdck 0 clkbuf
xcb5 ckin5 ck5 vdck 0 clkbuf
xcb6 ckin6 ck6 vdck 0 clkbuf
xcb7 ckin7 ck7 vdck 0 clkbuf
* Equal loads on the eight phases: the aligner and ser2to1 clocks get their own clkbuf on the ck3 and ck7 pins,
* so CK0..CK7 each drive exactly two pulsegen inputs. (The lane parent must do the same.) The ck3/ck7 pins then
* carry two clkbuf inputs (~5 fF more, ~0.3 ps with 50 Ohm), which the skew figure includes.
xcb3a ckin3 ck3a vdck 0 clkbuf
xcb7a ckin7 ck7a vdck 0 clkbuf
* ser2to1's clock pins on ck7a (kit standard cells, about 4 flop clock pins and their wire)
cser ck7a 0 25f  $ wire load estimate

* pulse generators: P_k = CK[k] and not CK[k+1]
xpg0 ck0 ck1 p0 vdpg 0 pulsegen
xpg1 ck1 ck2 p1 vdpg 0 pulsegen
xpg2 ck2 ck3 p2 vdpg 0 pulsegen
xpg3 ck3 ck4 p3 vdpg 0 pulsegen
xpg4 ck4 ck5 p4 vdpg 0 pulsegen
xpg5 ck5 ck6 p5 vdpg 0 pulsegen
xpg6 ck6 ck7 p6 vdpg 0 pulsegen
xpg7 ck7 ck0 p7 vdpg 0 pulsegen

* the byte, ideal sources standing in for ser2to1 (launch 100 ps after each CLK[7] source edge)
vb0 b0 0 pwl(0 0 9.50000n 0 9.58334n {vdd} 12.70000n {vdd} 12.78334n 0 15.90000n 0 15.98334n {vdd} 19.10000n {vdd} 19.18334n 0 28.70000n 0 28.78334n {vdd})
vb1 b1 0 pwl(0 0 9.50000n 0 9.58334n {vdd} 12.70000n {vdd} 12.78334n 0 15.90000n 0 15.98334n {vdd} 22.30000n {vdd} 22.38334n 0 28.70000n 0 28.78334n {vdd} 38.30000n {vdd} 38.38334n 0)
vb2 b2 0 pwl(0 0 6.30000n 0 6.38334n {vdd} 22.30000n {vdd} 22.38334n 0 25.50000n 0 25.58334n {vdd} 28.70000n {vdd} 28.78334n 0)
vb3 b3 0 pwl(0 0 9.50000n 0 9.58334n {vdd} 12.70000n {vdd} 12.78334n 0 19.10000n 0 19.18334n {vdd} 22.30000n {vdd} 22.38334n 0 28.70000n 0 28.78334n {vdd} 35.10000n {vdd} 35.18334n 0 38.30000n 0 38.38334n {vdd})
vb4 b4 0 pwl(0 0 3.10000n 0 3.18334n {vdd} 9.50000n {vdd} 9.58334n 0 12.70000n 0 12.78334n {vdd} 25.50000n {vdd} 25.58334n 0 28.70000n 0 28.78334n {vdd} 35.10000n {vdd} 35.18334n 0)
vb5 b5 0 pwl(0 0 3.10000n 0 3.18334n {vdd} 6.30000n {vdd} 6.38334n 0 12.70000n 0 12.78334n {vdd} 15.90000n {vdd} 15.98334n 0 19.10000n 0 19.18334n {vdd} 28.70000n {vdd} 28.78334n 0 31.90000n 0 31.98334n {vdd})
vb6 b6 0 pwl(0 {vdd} 3.10000n {vdd} 3.18334n 0 9.50000n 0 9.58334n {vdd} 12.70000n {vdd} 12.78334n 0 15.90000n 0 15.98334n {vdd} 19.10000n {vdd} 19.18334n 0 22.30000n 0 22.38334n {vdd} 25.50000n {vdd} 25.58334n 0 28.70000n 0 28.78334n {vdd})
vb7 b7 0 pwl(0 0 19.10000n 0 19.18334n {vdd} 22.30000n {vdd} 22.38334n 0 38.30000n 0 38.38334n {vdd})

* aligner (parent file, .included by root-relative path) on the aligner clocks: bit i -> a<i>/ab<i>
.include spice/aligner.spice
xal b0 b1 b2 b3 b4 b5 b6 b7 ck3a ck7a a0 a1 a2 a3 a4 a5 a6 a7 ab0 ab1 ab2 ab3 ab4 ab5 ab6 ab7 vdal 0 aligner

* mux: index k takes aligner bit (k+3) mod 8, so bit i rides P_((i+5) mod 8)
xmx p0 p1 p2 p3 p4 p5 p6 p7 a3 a4 a5 a6 a7 a0 a1 a2 ab3 ab4 ab5 ab6 ab7 ab0 ab1 ab2 serp serm vdmx 0 mux8
* each output drives one predriver input: gates of the first predriver stage and wire, a fan-out estimate
cserp serp 0 30f  $ wire load estimate
cserm serm 0 30f  $ wire load estimate

.control
set num_threads=1
tran 1p 45n 0 10p
let vh = v(vdd)[0]/2
let dser = v(serp) - v(serm)
let ui = 400e-12
let per = 3.2e-9
let t0 = 0.2e-9 + 83.33e-12/2

* ---- clock buffers: delay of every phase in period 8 (rising and falling), skew and duty
let dmaxr = 0
let dminr = 1
let dmaxf = 0
let dminf = 1
let duty_err = 0
foreach k 0 1 2 3 4 5 6 7
  let tid = t0 + $k*ui + 8*per
  let tfrom = tid - 50e-12
  meas tran tckr when v(ck$k)=$&vh rise=1 from=$&tfrom
  let tfrom = tckr
  meas tran tckf when v(ck$k)=$&vh fall=1 from=$&tfrom
  let dr = tckr - tid
  let df = tckf - tid - per/2
  if dr > dmaxr
    let dmaxr = dr
  end
  if dr < dminr
    let dminr = dr
  end
  if df > dmaxf
    let dmaxf = df
  end
  if df < dminf
    let dminf = df
  end
  let de = abs((tckf - tckr)/per - 0.5)*100
  if de > duty_err
    let duty_err = de
  end
  echo "clkbuf phase $k: rise delay $&dr s, fall delay $&df s"
end
let skew_ps = (dmaxr - dminr)*1e12
let skewf = (dmaxf - dminf)*1e12
if skewf > skew_ps
  let skew_ps = skewf
end

* ---- pulse widths, period 8
let pw_err = 0
foreach k 0 1 2 3 4 5 6 7
  let tfrom = t0 + $k*ui + 8*per - 50e-12
  meas tran tpr when v(p$k)=$&vh rise=1 from=$&tfrom
  let tfrom = tpr
  meas tran tpf when v(p$k)=$&vh fall=1 from=$&tfrom
  let w = tpf - tpr
  let we = abs(w - ui)*1e12
  echo "pulse $k: width $&w s"
  if we > pw_err
    let pw_err = we
  end
end

* ---- capture edges: CLK[3] pin rise n+2 captures byte n (rise 1 captures the held byte)
* expected bits of byte n: the b sources at that edge
let tc3 = vector(12)*0
let ebit = vector(96)*0
let qual = vector(12)*0
let prev7 = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  let r = $n + 2
  meas tran tc when v(ckin3)=$&vh rise=$&r
  let tc3[$n] = tc
  foreach i 0 1 2 3 4 5 6 7
    meas tran vb find v(b$i) at=$&tc
    let idx = $n*8 + $i
    if vb > vh
      let ebit[idx] = 1
    end
  end
  let idx = $n*8
  let db = abs(ebit[idx] - prev7)
  if db > 0.5
    let qual[$n] = 1
  end
  let idx = $n*8 + 7
  let prev7 = ebit[idx]
end
let nqual = vecmax(qual)
if nqual < 1
  echo "ERROR: no byte whose bit 0 differs from the bit before: ck3_to_serp not measured"
  quit 1
end

* ---- CLK[3] pin to the serp - serm crossing that starts bit 0, bytes whose bit 0 differs from the bit before.
* Bit 0 rides P5: its crossing is searched from the P5 rising edge to one UI later (the bit before rides P4,
* one UI earlier, so its crossing cannot fall in this window while the mux delay is under one UI).
let lat = 0
let dp = -1
let cross_dev = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  if qual[$n] > 0
    let tc = tc3[$n]
    meas tran tp5 when v(p5)=$&vh rise=1 from=$&tc
    let tto = tp5 + ui
    meas tran tx when dser=0 cross=1 from=$&tp5 to=$&tto
    meas tran vx find v(serp) at=$&tx
    let cd = abs(vx - vh)*1000
    if cd > cross_dev
      let cross_dev = cd
    end
    let l = tx - tc
    echo "byte $n: CLK[3] pin to bit 0 crossing $&l s, crossing at $&vx V"
    if l > lat
      let lat = l
    end
    if dp < 0
      let dp = l - 2*ui
      let dpp = tp5 - tc - 2*ui
    end
  end
end

* ---- every serial bit at the middle of its UI: bit i of byte n starts at the capture + (2+i) UI + dp;
* the ratioed nodes are read at the middle of their pulse (capture + (2.5+i) UI + the pulse delay dpp)
let errs = 0
let nbits = 0
let vlow = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  foreach i 0 1 2 3 4 5 6 7
    let ts = tc3[$n] + (2.5 + $i)*ui + dp
    meas tran vs find dser at=$&ts
    let tn = tc3[$n] + (2.5 + $i)*ui + dpp
    meas tran vnp find v(xmx.xd) at=$&tn
    meas tran vnm find v(xmx.xdb) at=$&tn
    let idx = $n*8 + $i
    let nbits = nbits + 1
    if ebit[idx] > 0
      if vs < 0
        let errs = errs + 1
        echo "bit error: byte $n bit $i, expected 1"
      end
      if vnp > vlow
        let vlow = vnp
      end
    else
      if vs > 0
        let errs = errs + 1
        echo "bit error: byte $n bit $i, expected 0"
      end
      if vnm > vlow
        let vlow = vnm
      end
    end
  end
end

* ---- tcq of the 12 flops over every transition of the run: ck pin (ck3a/ck7a) 50 % to q or qb 50 %
* CK3 rank: q/qb a0-a3/ab0-ab3 and xal.m4-m7/xal.mb4-mb7; CK7 rank: a4-a7/ab4-ab7.
* A transition is looked for only where the output differs before and after the edge.
let tcq = 0
let ntq = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  let r = $n + 2
  meas tran tk when v(ck3a)=$&vh rise=$&r
  let tb = tk - 20e-12
  let ta = tk + 500e-12
  foreach q a0 ab0 a1 ab1 a2 ab2 a3 ab3 xal.m4 xal.mb4 xal.m5 xal.mb5 xal.m6 xal.mb6 xal.m7 xal.mb7
    meas tran v1 find v($q) at=$&tb
    meas tran v2 find v($q) at=$&ta
    let dv = abs(v2 - v1)
    if dv > vh
      meas tran tq when v($q)=$&vh cross=1 from=$&tk to=$&ta
      let ntq = ntq + 1
      if tq - tk > tcq
        let tcq = tq - tk
      end
    end
  end
  meas tran tk when v(ck7a)=$&vh rise=$&r
  let tb = tk - 20e-12
  let ta = tk + 500e-12
  foreach q a4 ab4 a5 ab5 a6 ab6 a7 ab7
    meas tran v1 find v($q) at=$&tb
    meas tran v2 find v($q) at=$&ta
    let dv = abs(v2 - v1)
    if dv > vh
      meas tran tq when v($q)=$&vh cross=1 from=$&tk to=$&ta
      let ntq = ntq + 1
      if tq - tk > tcq
        let tcq = tq - tk
      end
    end
  end
end
echo "tcq: $&ntq flop output transitions measured"
if ntq < 24
  echo "ERROR: fewer than 24 flop output transitions (12 flops x q and qb): tcq not measured"
  quit 1
end

* ---- mean power of each block group over 8 whole periods (12.8 ns to 38.4 ns)
meas tran ick avg i(vddck) from=12.8n to=38.4n
meas tran ipg avg i(vddpg) from=12.8n to=38.4n
meas tran ial avg i(vddal) from=12.8n to=38.4n
meas tran imx avg i(vddmx) from=12.8n to=38.4n
let p_ck = -ick*2*vh*1000
let p_pg = -ipg*2*vh*1000
let p_al = -ial*2*vh*1000
let p_mx = -imx*2*vh*1000

let tcq_ps = tcq*1e12
let lat_ps = lat*1e12
let vlow_mv = vlow*1000
echo "bit_errors = $&errs"
echo "bits = $&nbits"
echo "skew_ps = $&skew_ps"
echo "duty_err_pct = $&duty_err"
echo "pulse_width_err_ps = $&pw_err"
echo "tcq_ps = $&tcq_ps"
echo "ck3_to_serp_ps = $&lat_ps"
echo "mux_swing_low_mv = $&vlow_mv"
echo "cross_dev_mv = $&cross_dev"
echo "p_clkbuf_mw = $&p_ck"
echo "p_pulsegen_mw = $&p_pg"
echo "p_aligner_mw = $&p_al"
echo "p_mux_mw = $&p_mx"
rusage time
.endc
.end
