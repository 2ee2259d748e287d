# calloop: comparator kickback moves the calibrated codes

## Failure
With zcal closing the loop on the transistor replica and comparator, the codes miss the replica's own DC balance.
At tt, Vs codes 12 and 27, the loop found pull-down 16 against 14, pull-up 11 against 12 at Vs code 12 and
22 against 23 at Vs code 27. The pull-down misses by 2 LSB, over the 1 LSB the calibration is held to. The driver
stays inside 45 to 55 Ohm at these codes (pull-down 48.3 Ohm, pull-up 51.3 and 50.4 Ohm).

Runs: the calloop deck of benches/calloop.py in a scratch folder, tt, schematic, Vs codes 12 and 27,
`.options klu`, tran with a 1 ns maximum step. The reference codes and resistances come from
benches/calrep.characterise and the bench's own driver deck in the same folder. The bench itself gave the same
codes at tt and misses of up to 3 LSB at ss and ff. At Vs code 0, where the pull-up comparison moves only about
0.2 mV per LSB, the misses grow to 6-10 LSB and the pull-up falls to 42.8-44.7 Ohm (doc/notes/calloop-results.md).

## Cause
Every decision of the StrongARM kicks both inputs. In the loop the common mode of inp and inn is about 245 mV
3 ns after a decision, against 51 mV for the pull-down comparison at Vs code 12. The replica brings it back
through about 3 kOhm onto 1 pF, so two wclk later a few percent of the kick is still there. The residue is not
the same on both inputs, and it differs between the auto-zero and the SAR.

- While the auto-zero runs (inputs shorted through the az switch, one comparison every 2 wclk), inp - inn sits
  at +2.6 mV just before every clock edge after the first one, and at 0 mV before the first one. The first
  decision at trim 64 came out 0, and every later one at 64 came out 1.
- In the replica SARs the inputs recover on separate 3 kOhm paths, and SETTLE is 2 wclk, so the residue seen at
  each decision depends on the codes and answers before it.
- The decisions sit on top of this fast transient, so they are sensitive to the integration accuracy. With
  ngspice's usual trtol of 7 in place of the trtol of 1 it sets for XSPICE devices, the third auto-zero decision
  flipped and the stored trim moved by 16 steps (pull-up 20 at Vs code 27, pull-down 17). The same deck with a
  20 ps maximum step and trtol 1 gave the same decisions as the 1 ns step over the first 49 wclk.

## Fix
The bench keeps trtol at 1 and runs the lane's register defaults. The codes stay off by up to 2 LSB until the
kickback or its residue is reduced. This needs a change in calcmp, calrep or zcal. Any of these would help:

- calcmp: keep the regeneration off the inputs (input switches opened at the decision, or a preamplifier ahead
  of the 256 um pair).
- zcal: give the auto-zero comparisons the same SETTLE wait and cadence as the replica comparisons, so that both
  see the same residue and the trim cancels it.
- calrep: more input capacitance, at the cost of a longer SETTLE.

## Second attempt: end the integration at the decision

We changed calcmp so that ckb also rises as soon as the latch has decided (ckb = NAND(ck2, open), with
open = NOR(xb, yb)). The tail is then switched off and a and b are reset for the rest of the clock's high phase,
so a, b and t no longer climb to vdda after each decision. The change was reverted, because the codes did not
improve. All figures are schematic.

The residue that the first attempt blamed went away. In a scratch deck of calrep and calcmp at tt (Vs code 12,
sel low, 400 Ohm reference, ck at the loop's cadence), inp - inn just before each clock edge was:

| case | before | after |
|---|---|---|
| az on, one decision every 2 wclk, pull-down code 16 | +0.93 mV | +0.07 mV |
| az off, one decision every 3 wclk, pull-down code 14 (DC value -0.11 mV) | -0.47 mV | -0.14 mV |
| common mode at each edge, az on (steady 51.7 mV) | 17.3 mV | 49.3 mV |

The calcmp bench met every row with the change (`signoff sim signoff/crislane.toml calcmp --corner X` on the changed netlist):

| figure | tt | ss | ff |
|---|---|---|---|
| cmp_cm_errors | 0 | 0 | 0 |
| cmp_trim_step_mv | 0.1152 | 0.1238 | 0.1165 |
| cmp_trim_nonmono | 0 | 0 | 0 |
| cmp_noise_uv | 77.9 | 86.9 | 70.5 |
| cmp_tdec_ns | 0.98 | 1.40 | 0.70 |

The loop did not get better (`signoff sim signoff/crislane.toml calloop --corner X` on the changed netlists, found minus the replica's DC code):

| corner | pull-down 12 | pull-up 12 | pull-up 27 | auto-zeroed trim at 12 / 27 | sense_err |
|---|---|---|---|---|---|
| tt | +2 | +2 | -1 | 76 / 64 | 0 |
| ss | +4 | +2 | 0 | 74 / 64 | 1 |
| ff | +2 | +1 | 0 | 77 / 64 | 0 |

### Cause

The kick that matters arrives during the integration window, not after the decision. At the pull-down
comparison's 51 mV common mode, t steps from 0.38 V to about 0.8 V as the tail turns on and a and b rise towards
the latch threshold, and the inputs' common mode rises by about 160 mV before the latch decides. With az on, inn
has no source of its own. It is fed from inp through the 300 Ohm az switch, and inp carries the whole
discharge current into the 2.67 kOhm source, so inp - inn reaches -1.7 to -5 mV inside the window. With az off
each input has its own 2.67 kOhm path, and the difference stays within +0.1 to +0.9 mV. The auto-zero takes the
window's difference for offset. A trim bisection in the scratch deck (az on, 2 wclk cadence) flips between
trim 74 and 75, about -1.3 mV, which is the trim the loop stored at Vs code 12 at every corner. Before the change
the +0.93 mV residue cancelled part of this, so removing the residue alone moved the pull-down further at ss.

### Fix

Both inputs must see the same source while az is high. In a scratch copy of calrep with two extra switches
that connect inn to inp's own source node while az is high (src_caln with sel low, tap_pu with sel high), the
same bisection flipped between 62 and 63, within one step of the comparator's nominal offset, and the loop
gave:

| corner | pull-down 12 | pull-up 12 | pull-up 27 | auto-zeroed trim at 12 / 27 | sense_err |
|---|---|---|---|---|---|
| tt | +2 (48.3 Ohm) | 0 (50.0 Ohm) | -1 (50.4 Ohm) | 62 / 62 | 0 |
| ss | +1 (49.6 Ohm) | -1 (50.5 Ohm) | 0 (50.0 Ohm) | 62 / 62 | 0 |
| ff | 0 (49.7 Ohm) | 0 (50.4 Ohm) | -1 (50.8 Ohm) | 62 / 61 | 0 |

The pull-down's +2 at tt is replica settling, not kick. With SETTLE 3 (`benches/calloop.py --settle 3`) the
same pair of changes gave pull-down 14 against 14 at tt (0, +0, -1 LSB in all) and +1, -1, -1 LSB at ss. The
ff run with SETTLE 3 stopped at 582 ns with a time step too small, during the pull-down SAR, which is not
understood yet. SETTLE 3 would add about 470 wclk (3 us) to the calibration, from counts, not from the logic
bench.

## Third attempt: a separate auto-zero path for inn, the early reset, SETTLE 3

We made the second attempt's fix permanent and measured each part on its own. All figures are schematic.

- calrep: two 4 um switches connect inn to inp's own source node while az is high (XMAZD to src_caln with sel
  low, XMAZU to tap_pu with sel high). Each is gated by az and inp's own select, so with swap high the auto-zero
  keeps the plain short.
- calcmp: the end-of-decision reset of the second attempt (ckb = NAND(ck2, open), open = NOR(xb, yb)).
- benches/calloop.py: SETTLE comes from the lane's reset value in rtl/regs.sv unless `--settle` is given, and the
  loop deck no longer uses KLU (below).

### Measured both ways

With SETTLE 3 at tt (`signoff sim build/scratch/calloop.toml calloop_s3 --corner tt`, a scratch configuration
whose bench runs `python3 benches/calloop.py --settle 3`, found minus the replica's DC code):

| calcmp | pull-down 12 | pull-up 12 | pull-up 27 | auto-zeroed trim at 12 / 27 | pull-up 12 (Ohm) |
|---|---|---|---|---|---|
| as before, no early reset | -1 | +3 | 0 | 62 / 62 | 47.25 |
| early reset | 0 | 0 | -1 | 62 / 62 | 50.03 |

The separate az path alone brings the auto-zeroed trim to 62 at both Vs codes, one step from the comparator's
nominal offset, but without the early reset the pull-up at Vs code 12 lands 3 LSB high (47.3 Ohm). Without it
a and b climb to vdda after each decision and kick the inputs again (first section). We did not trace which
decisions moved, and kept both changes.

### Time step too small at ff

With both changes and SETTLE 3 the ff run stopped at 581.69 ns with a time step too small. We reran the same
deck to 583 ns with the comparator's nodes saved. The stop falls inside a pull-down SAR decision near balance
(inp - inn 0.6 to 0.9 mV during the window), 0.5 ns after cmp_ck rose, while x and y sit together at 0.57 V
and only start to part. open is still high, so the early reset had not acted yet. `.options itl4=100` stopped at
the same time. The sparse solver in place of KLU went through, and the latch settled with q high at 581.86 ns.
The fix is to run the loop deck without KLU. At tt the sparse solver gave the same codes as KLU, and the loop
took 320 CPU-s against 322.

Once the tail is off, the low side of the latch floats and a and b falling pull it to -0.12 V at ff. This is
well short of forward bias on the drain junctions, and q is held by the SR latch.

### Results with both changes

`signoff sim build/scratch/calloop.toml calloop_s3 --corner X` (and calloop_s4 for SETTLE 4), found minus the
replica's DC code, driver pull-up and pull-down at the codes found:

| SETTLE | corner | pull-down 12 | pull-up 12 | pull-up 27 | trim at 12 / 27 | pull-up (Ohm) | pull-down (Ohm) | sense_err | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 3 | tt | 0 | 0 | -1 | 62 / 62 | 50.03, 50.42 | 49.84, 50.03 | 0 | 359 |
| 3 | ss | +1 | -1 | -1 | 62 / 62 | 50.52, 50.32 | 49.61, 49.78 | 0 | 395 |
| 3 | ff | 0 | 0 | -1 | 62 / 61 | 50.43, 50.83 | 49.66, 49.84 | 0 | 360 |
| 4 | tt | 0 | 0 | -1 | not kept | 50.03, 50.42 | 49.84, 50.03 | 0 | 359 |
| 4 | ss | +1 | -1 | -1 | not kept | 50.52, 50.32 | 49.61, 49.78 | 0 | 357 |
| 4 | ff | 0 | 0 | -1 | 62 / 61 | 50.43, 50.83 | 49.66, 49.84 | 0 | 356 |

SETTLE 3 is the value the loop needs at every corner. SETTLE 4 gave the same codes at all three corners, so the
remaining 1 LSB misses are not replica settling. With SETTLE 2 the pull-down at tt lands 2 LSB high (16 against
14, 48.3 Ohm, the other codes as with SETTLE 3; `signoff sim build/scratch/calloop.toml calloop --corner tt`, 329
CPU-s), so the lane's SETTLE register must reset to 3. benches/calloop.py now takes SETTLE from the register's
reset value in rtl/regs.sv, and calloop_code is met only once that value is 3. SETTLE 3 adds 173 ns at Vs codes
12 and 27 (1637 ns against 1464 ns to the end of the calibration) and SETTLE 4 another 173 ns.

### Block benches

The block benches on the changed netlists (`signoff sim signoff/crislane.toml calcmp|calrep --corner X`):

| figure | tt | ss | ff |
|---|---|---|---|
| cmp_cm_errors | 0 | 0 | 0 |
| cmp_trim_step_mv | 0.1152 | 0.1238 | 0.1165 |
| cmp_trim_nonmono | 0 | 0 | 0 |
| cmp_noise_uv | 77.9 | 86.9 | 70.5 |
| cmp_tdec_ns | 0.98 | 1.40 | 0.70 |
| rep_code_err_lsb | 0 | 0 | 0 |
| rep_err_ohm | 0.06 | 0.104 | 0.06 |
| rep_tau_ns | 3.25 | 4.09 | 2.56 |
| off_na | 0.73 | 2.92 | 0.16 |
| az_mv | 0 | 0 | 0 |
| swap_err_mv | 0.0001 | 0.0006 | 0 |

az_mv was 0.0035 mV at ss before the change. swap_err_mv was 0 before. The new switches are off outside the
auto-zero, and their leakage (largest at ss, 105 C) leaves 0.6 uV, against the 20 uV the row allows. signoff
reads a figure this small as one printed without its unit's prefix, so rep_swap shows as not measured at tt and
ss until the calrep bench lists swap_err_mv under as_printed.

The comparator's offset over 30 mismatch samples at tt (`signoff sim signoff/crislane.toml calcmp_mc --corner tt
--samples 30`) spans -3.39 to +2.92 mV with a standard deviation of 1.46 mV, against -2.05 to +2.48 mV and 1.16 mV
in the run on record. Sample by sample the two runs do not track, so with the added devices the draws are not
the same, and the difference in spread is not significant at 30 samples. It is still within the +-6 mV row.

The driver bench at tt (`signoff sim signoff/crislane.toml driver --corner tt`) met every row with the changed
blocks: pull-up 49.33 to 50.68 Ohm and pull-down 50.63 to 51.06 Ohm over the 32 Vs codes.
