# calloop: calibration closed on transistors

Bench calloop runs the real zcal (rtl/zcal.sv, Icarus through ngspice's d_cosim) around the transistor calrep
and calcmp, with the 400 Ohm reference resistor between calp and caln. The logic is clocked by a 156.25 MHz bench
wclk with 50 ps edges and reads q through a logic buffer. Its outputs reach the replica and trim pins through
50 Ohm and cmp_ck through a logic buffer, with 50 ps edges. Vs comes from a bench source at the DAC's nominal
value for the logic's code (50 + 12.903 x code mV) through 0.2 Ohm onto 50 pF, not from the transistor vsreg.

tb/calloop_zcal.sv holds zcal at the lane's register defaults (SETTLE 2, VS_STEP 24, COUNT_LOW 8, swap check on)
and lets it calibrate only the chosen Vs codes. zcal always starts at Vs code 12 (auto-zero, Vs check,
pull-down SAR, pull-up SAR). When it finishes a code, the wrapper moves its code index so that the next code run is
the next chosen one. From code 12 to code 27 Vs therefore steps by 15 codes in one go, which the bench source
follows in about 10 ns, well inside the 24 wclk before the first pull-up comparison.

The codes are read from the logic's own trace (one line a wclk). They are compared with the codes the replica's
DC tables give at the same Vs (benches/calrep.characterise, the SAR and half decision as zcal takes them), not
with a model calibration. The driver's resistance at the codes found is measured on predrv and slvs_drv in DC,
as benches/drvcodes.py does (pad forced to 3/4 Vs for the pull-up, 1/4 Vs for the pull-down).

## CI bench: Vs codes 12 and 27

`signoff sim CONFIG calloop --corner tt` (and ss, ff), schematic.

| corner | path | Vs code | found | replica DC | LSB | driver (Ohm) |
|---|---|---|---|---|---|---|
| tt | pull-down | 12 | 16 | 14 | +2 | 48.27 |
| tt | pull-up | 12 | 11 | 12 | -1 | 51.27 |
| tt | pull-up | 27 | 22 | 23 | -1 | 50.42 |
| ss | pull-down | 12 | 19 | 22 | -3 | 51.97 |
| ss | pull-up | 12 | 19 | 20 | -1 | 50.52 |
| ss | pull-up | 27 | 39 | 42 | -3 | 50.96 |
| ff | pull-down | 12 | 9 | 10 | -1 | 51.03 |
| ff | pull-up | 12 | 11 | 8 | +3 | 46.19 |
| ff | pull-up | 27 | 14 | 14 | 0 | 49.70 |

The pull-down held at Vs code 27 measures 48.43 Ohm (tt), 52.20 Ohm (ss) and 51.24 Ohm (ff).

- Every resistance is inside 45 to 55 Ohm, the closest being the pull-up at Vs code 12 at ff (46.2 Ohm).
- The codes miss the replica's DC balance by up to 2 LSB at tt and 3 LSB at ss and ff, against the 1 LSB
  allowed. The cause is the comparator's kickback (doc/notes/calloop-kickback.md).
- cal_err stayed low. sense_err was set at tt and ss. The pull-down's swapped pair answered as expected at every
  corner, but the pull-up's swapped comparison at its result plus 4 LSB answered 0 at tt and ss, where 1 was
  expected. With the inputs swapped the kick residue is not the one the auto-zero cancelled.
- CPU a corner: 291 s (tt), 284 s (ss), 297 s (ff), of which the loop took 243-253 s, the replica's DC tables
  37-42 s and the driver 2-3 s.

## Full set: Vs codes 0, 12, 27 and 31

`make calloop-full`, which runs bench calloop_full (`python3 benches/calloop.py --full`) at tt, ss and ff, and
three mismatch samples at tt, schematic. The codes at Vs codes 12 and 27 are those of the CI bench at every
corner.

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

### Mismatch samples at tt

Each ngspice run draws its own mismatch, so the replica in the loop deck and the replica whose DC tables give the
reference codes are different draws. The distance is listed for completeness and is not a calibration error. The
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
