# calloop: calibration closed on transistors

Bench calloop runs the real zcal (rtl/zcal.sv, Icarus through ngspice's d_cosim) around the transistor calrep
and calcmp, with the 400 Ohm reference resistor between calp and caln. The logic is clocked by a 156.25 MHz bench
wclk with 50 ps edges and reads q through a logic buffer. Its outputs reach the replica and trim pins through
50 Ohm and cmp_ck through a logic buffer, with 50 ps edges. Vs comes from a bench source through 0.2 Ohm onto
50 pF, not from the transistor vsreg. The source follows the logic's code at the regulator's own Vs under the CAL
load (vs_cal_mv), which the bench measures first in the same run.

tb/calloop_zcal.sv holds zcal at the lane's register defaults (VS_STEP 24, COUNT_LOW 8, swap check on) and lets
it calibrate only the chosen Vs codes. SETTLE is the lane's reset value, which the bench reads from rtl/regs.sv,
unless `--settle N` is given. zcal always starts at Vs code 12 (auto-zero, Vs check, pull-down SAR, pull-up
SAR). When it finishes a code, the wrapper moves its code index so that the next code run is the next chosen one.
From code 12 to code 27 Vs therefore steps by 15 codes in one go, which the bench source follows in about 10 ns,
well inside the 24 wclk before the first pull-up comparison.

The reference is the model's calibration at the same corner. The bench measures the regulator, replica and
comparator as bench driver does (model/measure.py without the driver and channel), writes the model's parameter
file, and runs the real lane_ctrl on the model (model/model_bench.sv). The model's pull-down code and its pull-up
codes at the loop's Vs codes are compared with the codes read from the loop's own trace (one line a wclk).

Two more columns are printed:

- the replica's own DC balance at the loop's Vs, from the same tables with d / Vs interpolated in Vs as the model
  does, then the SAR and half decision as zcal takes them,
- the driver's resistance at the codes found, measured on predrv and slvs_drv in DC as benches/drvcodes.py does
  (pad forced to 3/4 Vs for the pull-up, 1/4 Vs for the pull-down), at the regulator's Vs under the HS load.

The replica's DC codes gate nothing. The driver's resistance gives rows calloop_rpu and calloop_rpd.

## CI bench: Vs codes 12 and 27

`signoff sim build/scratch/modelref.toml calloop --corner tt` (and ss, ff), a scratch configuration whose bench
runs `python3 benches/calloop.py` with cells calrep, calcmp, predrv, slvs_drv, vsdac, vsamp and vspass, schematic.
SETTLE was 2, the reset value in rtl/regs.sv, with zcal's size-dependent settle waits. Found is the loop's code,
model the model's, LSB their difference.

| corner | path | Vs code | Vs CAL (mV) | found | model | LSB | replica DC | Vs HS (mV) | driver (Ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | pull-down | 12 | 207.16 | 14 | 13 | +1 | 14 | 207.16 | 49.84 |
| tt | pull-up | 12 | 207.16 | 9 | 9 | 0 | 9 | 207.16 | 50.34 |
| tt | pull-up | 27 | 400.46 | 17 | 17 | 0 | 17 | 400.46 | 49.97 |
| ss | pull-down | 12 | 205.76 | 23 | 22 | +1 | 22 | 205.67 | 49.62 |
| ss | pull-up | 12 | 205.76 | 15 | 15 | 0 | 15 | 205.67 | 49.93 |
| ss | pull-up | 27 | 397.44 | 30 | 30 | 0 | 31 | 397.29 | 50.25 |
| ff | pull-down | 12 | 208.65 | 10 | 10 | 0 | 10 | 208.67 | 49.66 |
| ff | pull-up | 12 | 208.65 | 6 | 7 | -1 | 6 | 208.67 | 51.08 |
| ff | pull-up | 27 | 402.77 | 10 | 10 | 0 | 10 | 402.81 | 50.77 |

The pull-down held at Vs code 27 measures 50.03 Ohm (tt), 49.78 Ohm (ss) and 49.84 Ohm (ff).

- Every code is within 1 LSB of the model's calibration at every corner (code_dist_lsb 1 at tt, ss and ff).
- At tt and ff the loop's codes equal the replica's DC balance codes, and the model's pull-down (tt) and pull-up
  at Vs code 12 (ff) differ from both by 1 LSB. At ss the loop's pull-down is 1 LSB above the model's and the
  replica's code, and the loop and the model both stored 30 at Vs code 27 against 31 from the replica's DC
  balance.
- Each difference sits on a comparison close to balance. The auto-zeroed trim of 62 leaves the model's
  comparator with offset + (62 - 64) x step of -0.17 mV (tt), -0.16 mV (ss) and -0.18 mV (ff), and the model
  draws 0.12, 0.13 and 0.11 mV rms of noise a decision from one seed. The transistor loop's transient carries
  no noise. In the model's trace at tt (`vvp` of the run's lane_model.vvp with `+trace`), the half decision at
  pull-down 13 + 1/2 saw -0.002 mV, from 0.218 mV of replica difference, the trim residue and the noise draw,
  and so kept 13.
- The auto-zeroed trim came out at 62 at both Vs codes at every corner, in the loop and in the model.
- cal_err and sense_err stayed low in every run.
- CPU a corner: 307 s (tt), 367 s (ss), 434 s (ff), of which the characterisation took 69-111 s, the model's
  calibration 1-2 s, the loop 235-319 s and the driver 2 s. An earlier run of the same bench at tt and ss gave
  the same figures in 427 s and 438 s, so the spread comes from the machine's load.

### Against the replica's DC balance, Vs at the DAC's nominal value

Before the comparison with the model, the bench compared the loop's codes with the replica's DC balance codes at
the DAC's nominal Vs (50 + 12.903 x code mV). These runs, with calrep's separate auto-zero path for inn and
calcmp's end-of-decision reset (doc/notes/calloop-kickback.md, third attempt), predate the driver's 6 um pull-up
units (doc/notes/drv-pullup-range.md), so their pull-up codes are not those of the table above. They used a
scratch configuration whose benches pass `--settle 3` or `--settle 4` to benches/calloop.py.

| SETTLE | corner | path | Vs code | found | replica DC | LSB | driver (Ohm) |
|---|---|---|---|---|---|---|---|
| 3 | tt | pull-down | 12 | 14 | 14 | 0 | 49.84 |
| 3 | tt | pull-up | 12 | 12 | 12 | 0 | 50.03 |
| 3 | tt | pull-up | 27 | 22 | 23 | -1 | 50.42 |
| 3 | ss | pull-down | 12 | 23 | 22 | +1 | 49.61 |
| 3 | ss | pull-up | 12 | 19 | 20 | -1 | 50.52 |
| 3 | ss | pull-up | 27 | 41 | 42 | -1 | 50.32 |
| 3 | ff | pull-down | 12 | 10 | 10 | 0 | 49.66 |
| 3 | ff | pull-up | 12 | 8 | 8 | 0 | 50.43 |
| 3 | ff | pull-up | 27 | 13 | 14 | -1 | 50.83 |

The pull-down held at Vs code 27 measures 50.03 Ohm (tt), 49.78 Ohm (ss) and 49.84 Ohm (ff) with SETTLE 3.

- With SETTLE 3 every code was within 1 LSB of the replica's DC balance at every corner, and every resistance was
  within 49.6 to 50.9 Ohm. cal_err and sense_err stayed low in every run.
- SETTLE 4 gave the same codes as SETTLE 3 at every corner. SETTLE 2 left the pull-down at tt 2 LSB high (16
  against 14, 48.27 Ohm). zcal now waits longer after the larger SAR steps, and the runs of the first table use
  SETTLE 2.
- The auto-zeroed trim came out at 61 to 62, one to three steps from the comparator's nominal offset.
- CPU a corner with SETTLE 3: 359 s (tt), 395 s (ss), 360 s (ff), of which the loop took 318-345 s and the
  replica's DC tables 37-47 s.

## Full set: Vs codes 0, 12, 27 and 31

The full set has not been run with the model's calibration as the reference. The figures below compare with
the replica's DC balance at the DAC's nominal Vs.

### With the lane's settle waits, the third attempt and the 6 um pull-up units

`make calloop-full` on the design of the clean-clone sign-off run named in the README, before the bench took the
model's calibration as its reference (`signoff sim signoff/crislane.toml calloop_full --corner tt,ss,ff -j 1`, then
`--corner tt --samples 3`), schematic, SETTLE 2 with the size-dependent waits of rtl/zcal.sv:

| run | pull-up at Vs code 0, 12, 27, 31 | pull-down | worst distance from the replica DC | pull-up (Ohm) | pull-down (Ohm) | CPU-s |
|---|---|---|---|---|---|---|
| tt | 6, 9, 17, 21 | 14 | 1 LSB | 49.85 to 51.91 | 49.71 to 50.09 | 715 |
| ss | 10, 15, 30, 41 | 23 | 1 LSB | 49.90 to 50.72 | 49.50 to 49.83 | 710 |
| ff | 5, 6, 10, 12 | 10 | 0 LSB | 50.06 to 50.96 | 49.53 to 49.89 | 575 |
| tt, 3 mismatch samples | 6-7, 9, 17, 21-22 | 14-15 | 1 LSB | 49.86 to 52.12 | 48.97 to 50.36 | 655-737 a sample |

cal_err and sense_err stayed low in every run. Every code is within 1 LSB of the replica's DC balance, and the
pull-up at Vs code 0 is 51.91, 50.72 and 50.06 Ohm at tt, ss and ff, where it was 42.8 to 44.7 Ohm before the
third attempt. The mismatch
samples run the loop and the driver as separate ngspice runs, which restart the sample's sequence on their own
netlists (doc/notes/mismatch-seed-sessions.md), so the distance in those rows is not a calibration error alone,
and the driver's deviations are not independent of the replica's. Bench calmc holds the calibrated pull-up under
mismatch with every block in one session. The older tables below are kept for the record.

`make calloop-full`, which runs bench calloop_full (`python3 benches/calloop.py --full`) at tt, ss and ff, and
three mismatch samples at tt, schematic. These runs predate the third attempt's changes to calrep and calcmp and
used SETTLE 2, so the codes at Vs codes 12 and 27 were those of the CI bench of that time (2 LSB at tt, 3 at ss
and ff).

| corner | path | Vs code | found | replica DC | LSB | driver (Ohm) |
|---|---|---|---|---|---|---|
| tt | pull-up | 0 | 16 | 9 | +7 | 43.69 |
| tt | pull-up | 31 | 27 | 29 | -2 | 51.02 |
| ss | pull-up | 0 | 24 | 14 | +10 | 44.65 |
| ss | pull-up | 31 | 52 | 57 | -5 | 51.21 |
| ff | pull-up | 0 | 12 | 6 | +6 | 42.80 |
| ff | pull-up | 31 | 18 | 17 | +1 | 48.84 |

The pull-down held at Vs codes 0 and 31 measures 48.17 and 48.47 Ohm (tt), 51.81 and 52.27 Ohm (ss) and 50.88
and 51.30 Ohm (ff).

At Vs code 0 the pull-up comparison moves only about 0.2 mV per LSB, so the same kick residue that costs 1 to
3 LSB at the upper codes costs 6 to 10 LSB there, and the pull-up comes out below 45 Ohm at every corner
(42.8 Ohm at ff). A run takes 485-520 CPU-s.

### With the third attempt's changes and SETTLE 3

`signoff sim build/scratch/calloop.toml calloop_full_s3 --corner tt` (and ss, ff), a scratch bench that runs
`python3 benches/calloop.py --full --settle 3`, schematic:

| corner | path | Vs code | found | replica DC | LSB | driver (Ohm) |
|---|---|---|---|---|---|---|
| tt | pull-down | 12 | 14 | 14 | 0 | 49.84 |
| tt | pull-up | 0 | 8 | 9 | -1 | 51.35 |
| tt | pull-up | 12 | 12 | 12 | 0 | 50.03 |
| tt | pull-up | 27 | 22 | 23 | -1 | 50.42 |
| tt | pull-up | 31 | 29 | 29 | 0 | 50.01 |
| ss | pull-down | 12 | 23 | 22 | +1 | 49.61 |
| ss | pull-up | 0 | 13 | 14 | -1 | 50.81 |
| ss | pull-up | 12 | 19 | 20 | -1 | 50.52 |
| ss | pull-up | 27 | 41 | 42 | -1 | 50.32 |
| ss | pull-up | 31 | 56 | 57 | -1 | 50.26 |
| ff | pull-down | 12 | 10 | 10 | 0 | 49.66 |
| ff | pull-up | 0 | 6 | 6 | 0 | 50.89 |
| ff | pull-up | 12 | 8 | 8 | 0 | 50.43 |
| ff | pull-up | 27 | 13 | 14 | -1 | 50.83 |
| ff | pull-up | 31 | 16 | 17 | -1 | 50.59 |

The pull-down held at Vs codes 0, 27 and 31 measures 49.71, 50.03 and 50.09 Ohm (tt) and 49.50, 49.78 and 49.83
Ohm (ss), 49.53, 49.84 and 49.89 Ohm (ff). The auto-zeroed trim was 61 or 62 at every Vs code, cal_err and
sense_err stayed low, and the runs took 658 CPU-s (tt), 635 CPU-s (ss) and 649 CPU-s (ff). The pull-up at Vs
code 0 moved from +7, +10 and +6 LSB (42.8 to 44.7 Ohm) to -1, -1 and 0 LSB (50.8 to 51.4 Ohm). The mismatch
samples were not rerun.

### Mismatch samples at tt (before the third attempt)

Each ngspice run restarts the sample's sequence on its own netlist, so the replica in the loop deck and the
replica whose DC tables give the reference codes are different draws. The distance is listed for completeness and is not a calibration error. The
resistances are the driver's own draw at the loop's codes, which is what the lane would see.

| sample | pull-down (Vs 12) | pull-up 0 / 12 / 27 / 31 | driver pull-up (Ohm) | driver pull-down (Ohm) |
|---|---|---|---|---|
| 1 | 10 (DC 14) | 8 / 12 / 23 / 30 (DC 9 / 13 / 24 / 30) | 49.75 to 51.46 | 54.22 to 54.82 |
| 2 | 10 (DC 14) | 8 / 11 / 23 / 27 (DC 9 / 12 / 23 / 29) | 49.77 to 51.29 | 54.43 to 55.04 |
| 3 | 16 (DC 14) | 24 / 12 / 23 / 29 (DC 9 / 12 / 23 / 30) | 42.05 to 51.19 | 49.41 to 49.71 |

Samples 1 and 2 stored a pull-down code 4 LSB below the nominal run's DC code, and the driver's pull-down reaches
55.04 Ohm at Vs code 31 in sample 2, just over the limit. Sample 3 stored pull-up 24 at Vs code 0, 15 LSB from its
DC code (42.1 Ohm). The auto-zeroed trim came out at 61 to 66 in samples 1 and 2 and at 48 to 49 in sample 3,
against 51 to 53 in the nominal run, so which side of the kick residue the auto-zero settles on decides the codes
more than the comparator's own offset does. Every run at every corner ended with cal_err low. sense_err was set in
every run except the nominal ff run. The runs took 478-528 CPU-s each.
