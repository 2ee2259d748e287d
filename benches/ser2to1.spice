* ser2to1 bench: 8 words through the synthesised 2:1 stage (the kit's cells), bytes on b checked at the aligner's capture
*
* signoff supplies the corner's models, temperature, .param vdd and the cells (spice/ser2to1.spice and the kit's
* sg13g2_stdcell library). Run: signoff sim signoff/crislane.toml ser2to1 --corner tt (ss, ff).
*
* Timing, from the cycle relations in rtl/ser2to1.sv. ck rises (50 %) at tck(k) = 0.84 ns + k x 3.2 ns. rstn rises
* at 5.04 ns, so E1 = tck(2), E(m) = tck(m+1); wclk rises at E3 = tck(4) and at every second edge after it. Word n
* (n = 0..7) changes tw = 500 ps after tck(4+2n), the edge that raises wclk: after wclk's rise at every corner
* (its clock-to-output is at most 350 ps, at ss), as a core flop on wclk would change it. It is captured at
* E(5+2n) = tck(6+2n), and its low byte is on b from tck(6+2n), its high byte from tck(7+2n). Before word 0 the
* core holds its idle word 0x9a6c, which the capture at E3 takes. The capture flops' hold time (at most 90 ps in
* the kit's Liberty, any corner) is short of the 500 ps and of the lane's own margin, wclk's and a core flop's
* clock-to-output (about 190 ps + 150 ps at ff).
*
* Figures:
*   byte_errors    bytes wrong on b, sampled 1.6 ns (4 UI, the aligner's CLK[3] capture) after each ck edge E1..E20:
*                  0 in reset at E1 and E2, the idle word at E3 and E4, then the 16 bytes of the 8 words. A bit is
*                  right only if it is beyond 80 % of the swing on the expected side, and, where it changes at that
*                  edge, if it crosses 50 % between the edge and the sample. bytes_checked counts the bytes judged.
*   wclk_errors    wclk wrong at the same sample points (0 after E1 and E2, then 1 after odd edges), or not
*                  crossing 50 % between an edge from E3 on and its sample.
*   tcq_b_ps       worst ck 50 % to b 50 % over every bit that changes (in time), ps.
*   tcq_wclk_ps    worst ck 50 % to wclk 50 % over its 18 edges, ps.
*   power_uw       mean vdd power over 8 wclk periods of data, uW (the ck source charges the clock pins).

* Supply and clock: CLK[7] after its buffer, 0 to vdd, 80 ps edges, 50 % duty (1.52 ns flat + 80 ps ramp).
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 0.8n 80p 80p 1.52n 3.2n)
* Raw reset: low, then high from 5 ns, 2.2 ns before E1 (clear of the synchroniser's recovery window).
vrst rstn 0 pwl(0 0 5n 0 5.08n {vdd})

* One word bit: i0 is the idle word's bit, i1..i8 the bits of words 0..7; each change is an 80 ps ramp centred
* tw after the ck edge that raises wclk.
.param tw = 500p
.param tr = 80p
.subckt wbit out i0=0 i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 i8=0
.param t1 = {0.84n + 4*3.2n + tw - tr/2}
.param tp = 6.4n
vw out 0 pwl(0 {i0*vdd}
+ {t1}        {i0*vdd} {t1+tr}        {i1*vdd}
+ {t1+1*tp}   {i1*vdd} {t1+1*tp+tr}   {i2*vdd}
+ {t1+2*tp}   {i2*vdd} {t1+2*tp+tr}   {i3*vdd}
+ {t1+3*tp}   {i3*vdd} {t1+3*tp+tr}   {i4*vdd}
+ {t1+4*tp}   {i4*vdd} {t1+4*tp+tr}   {i5*vdd}
+ {t1+5*tp}   {i5*vdd} {t1+5*tp+tr}   {i6*vdd}
+ {t1+6*tp}   {i6*vdd} {t1+6*tp+tr}   {i7*vdd}
+ {t1+7*tp}   {i7*vdd} {t1+7*tp+tr}   {i8*vdd})
.ends wbit

* Words: idle 0x9a6c, then 0xa55a 0x3cc3 0xff00 0x00ff 0x1234 0xedcb 0x8001 0x7ffe (every bit of b goes both ways,
* the two bytes of a word differ, so a swapped or slipped byte reads wrong).
xw0  w0  wbit i0=0 i1=0 i2=1 i3=0 i4=1 i5=0 i6=1 i7=1 i8=0
xw1  w1  wbit i0=0 i1=1 i2=1 i3=0 i4=1 i5=0 i6=1 i7=0 i8=1
xw2  w2  wbit i0=1 i1=0 i2=0 i3=0 i4=1 i5=1 i6=0 i7=0 i8=1
xw3  w3  wbit i0=1 i1=1 i2=0 i3=0 i4=1 i5=0 i6=1 i7=0 i8=1
xw4  w4  wbit i0=0 i1=1 i2=0 i3=0 i4=1 i5=1 i6=0 i7=0 i8=1
xw5  w5  wbit i0=1 i1=0 i2=0 i3=0 i4=1 i5=1 i6=0 i7=0 i8=1
xw6  w6  wbit i0=1 i1=1 i2=1 i3=0 i4=1 i5=0 i6=1 i7=0 i8=1
xw7  w7  wbit i0=0 i1=0 i2=1 i3=0 i4=1 i5=0 i6=1 i7=0 i8=1
xw8  w8  wbit i0=0 i1=1 i2=0 i3=1 i4=0 i5=0 i6=1 i7=0 i8=1
xw9  w9  wbit i0=1 i1=0 i2=0 i3=1 i4=0 i5=1 i6=0 i7=0 i8=1
xw10 w10 wbit i0=0 i1=1 i2=1 i3=1 i4=0 i5=0 i6=1 i7=0 i8=1
xw11 w11 wbit i0=1 i1=0 i2=1 i3=1 i4=0 i5=0 i6=1 i7=0 i8=1
xw12 w12 wbit i0=1 i1=0 i2=1 i3=1 i4=0 i5=1 i6=0 i7=0 i8=1
xw13 w13 wbit i0=0 i1=1 i2=1 i3=1 i4=0 i5=0 i6=1 i7=0 i8=1
xw14 w14 wbit i0=0 i1=0 i2=0 i3=1 i4=0 i5=0 i6=1 i7=0 i8=1
xw15 w15 wbit i0=1 i1=1 i2=0 i3=1 i4=0 i5=0 i6=1 i7=1 i8=0

xdut ck rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 b0 b1 b2 b3 b4 b5 b6 b7 wclk vdd 0 ser2to1

* Loads: each b bit drives one aligner flop (about 8 fF of gate) and its wire; wclk drives the core's clock input.
cb0 b0 0 18f
cb1 b1 0 18f
cb2 b2 0 18f
cb3 b3 0 18f
cb4 b4 0 18f
cb5 b5 0 18f
cb6 b6 0 18f
cb7 b7 0 18f
cwclk wclk 0 20f

.control
set num_threads=1
* The 50 ps print step bounds the internal step; against a 10 ps step, tcq moved by under 2 ps at tt.
tran 50p 72n
let vh = v(vdd)[0]
let vmid = 0.5*vh
let vlo = 0.2*vh
let vhi = 0.8*vh

* Expected b after E1..E20 (m = 0..19 is edge E(m+1) = tck(m+2)): reset, idle word, then the 8 words, low byte first.
compose expb values 0 0 108 154 90 165 195 60 0 255 255 0 52 18 203 237 1 128 254 127
let nchk = length(expb)
let berr = 0
let werr = 0
let tqb = 0
let tqw = 0
let nqb = 0
let nqw = 0
let prev = 0
let m = 0
while m < nchk
  let e = m + 1
  let tc = 0.84n + 3.2n*(m + 2)
  let ts = tc + 1.6n
  let want = expb[m]
  let bad = 0
  let rw = want
  let rp = prev
  let i = 0
  while i < 8
    let wb = rw - 2*floor(rw/2)
    let pb = rp - 2*floor(rp/2)
    let rw = floor(rw/2)
    let rp = floor(rp/2)
    let vb = -1
    meas tran vb find v(b$&i) at=$&ts > /dev/null
    if wb eq 1
      if vb < vhi
        let bad = 1
      end
    else
      if vb > vlo
        let bad = 1
      end
    end
    if wb ne pb
      let tx = -1
      meas tran tx when v(b$&i)=$&vmid cross=1 td=$&tc > /dev/null
      if tx < 0
        let bad = 1
      else
        if tx > ts
          let bad = 1
        else
          let nqb = nqb + 1
          if tx - tc > tqb
            let tqb = tx - tc
          end
        end
      end
    end
    let i = i + 1
  end
  if bad > 0
    let berr = berr + 1
    echo "ser2to1 bench: byte after E$&e (ck edge at $&tc s) wrong, expected $&want"
  end
  let prev = want
  * wclk: 0 after E1 and E2, then it toggles at every edge, high after the odd ones.
  let wexp = 0
  if e > 2
    let wexp = e - 2*floor(e/2)
    let tx = -1
    meas tran tx when v(wclk)=$&vmid cross=1 td=$&tc > /dev/null
    if tx < 0
      let werr = werr + 1
    else
      if tx > ts
        let werr = werr + 1
      else
        let nqw = nqw + 1
        if tx - tc > tqw
          let tqw = tx - tc
        end
      end
    end
  end
  let vw = -1
  meas tran vw find v(wclk) at=$&ts > /dev/null
  if wexp eq 1
    if vw < vhi
      let werr = werr + 1
    end
  else
    if vw > vlo
      let werr = werr + 1
    end
  end
  let m = m + 1
end

* Mean vdd power over 8 wclk periods, tck(6) to tck(22).
let ivdd = 0
meas tran ivdd avg i(vdd) from=20.04n to=71.24n > /dev/null
let pw = -1e6*ivdd*vh

echo "byte_errors = $&berr"
echo "bytes_checked = $&nchk"
echo "wclk_errors = $&werr"
* A clock-to-output with no edge measured is not a figure: leave it unprinted, so the run fails.
if nqb > 0
  let tqb_ps = tqb*1e12
  echo "tcq_b_ps = $&tqb_ps"
end
if nqw > 0
  let tqw_ps = tqw*1e12
  echo "tcq_wclk_ps = $&tqw_ps"
end
echo "power_uw = $&pw"
rusage time
.endc
.end
