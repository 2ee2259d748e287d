# Planted faults: the benches they rerun

A fault applies its patch to a copy of the tree and reruns every bench of its row at every corner of that row.
The two circuit faults used to rerun long benches, so each now names a row on a short bench of its own that
measures the same thing with the same deck.

| fault | patch | row | bench rerun before | bench rerun now |
|---|---|---|---|---|
| fault_circuit | tests/faults/calcmp_trim_weights.patch | cmp_trim_nonmono | calcmp | calcmp_trim |
| fault_circuit_model | tests/faults/calrep_slow_inputs.patch | model_checks | model | model (calibration blocks only) |
| fault_logic | tests/faults/zcal_rail_low_sense.patch | logic_cal_flagged | logic | logic (unchanged) |

## Comparator trim

Bench calcmp_trim (`python3 benches/calcmp.py --trim`) holds the trim sweep: bisections at codes 64, 0, 127 and
every single-bit code in one ngspice session, 127 steps in all. It prints the mean step, the count of steps that
do not lower the threshold, the least and largest step and the error of the weights' sum. Rows cmp_trim_step and
cmp_trim_nonmono read it.

Bench calcmp (`python3 benches/calcmp.py --decisions`) keeps the common-mode decisions, noise and decision time.
It must still bisect codes 64, 0 and 127, because the mean step sets the cancelling code at each common mode. The
script run without an option does both parts in one session, as benches/crossed.toml runs it.

Both benches run the bisections of the old deck in the same order, and every figure came out the same to the
last printed digit at tt. The trim sweep also read 0.10499 mV and 0 at ss and 0.1216 mV and 0 at ff, the released
0.105 and 0.122 mV, and bench calcmp read the released 70.51 uV and 0.696 ns at ff with no wrong decision.

## Model checks

Bench model (`python3 benches/model.py`) measures only the regulator, replica and comparator at the corner, writes
the calibration part of the parameter file and runs the model (reset to HS ready, the PRBS7 burst at Vs code 27,
the LP-to-HS return and the code table) with `+far_end=0`. None of the model's checks reads the driver tables,
serial path, channel or LP drivers. Rows model_checks, reset_ready and lp_return read it.

At first a separate bench, model_cal, made this run for row model_checks, and bench model went on measuring the
far end for its eye, bathtub and budget, which no row reads. The far end was then simulated in both bench model
and bench lane, and the calibration's blocks in both bench model and bench model_cal. Bench lane already runs the
model's burst with the far end, so it now prints the model's eye and bathtub over the whole burst and draws the
bathtub, and bench model_cal is gone.

Bench model without the far end took 66.1 and 56.3 CPU-s at tt in two runs, against 116.8 and 91.4 CPU-s for the
bench that also measured the far end (user plus system of `signoff sim signoff/crislane.toml model --corner tt`,
under a load of 4 to 9 with a lane run beside it). Every figure of its rows printed the same: ready_us 17.9604,
lp_hs_ns 108.80 and check_failures 0, with cal_err 0, pull-up code 17, pull-down code 13, the same pull-up table
and the same calibration trace. On the patched copy it read 261 check failures at tt, as bench model_cal did.

On the same parameter file the model run gives the same check count, reset-to-ready time, return time and codes
with and without the far end, clean and with rep_tau_ns ten times larger (tests/unit/test_model_checks.py).

## CPU at tt

Every figure below is user plus system CPU of `signoff sim signoff/crislane.toml BENCH --corner tt -j 1` on a
shared eight-core machine under a load of 4 to 5, so it reads high and spreads by about 10 %.

| bench | before | after |
|---|---|---|
| calcmp | 64.6 | 37.0 |
| calcmp_trim | | 46.2 |
| model | 108.3 | 106.7 |
| model_cal | | 53.2 (47.4 to 63.9 over three runs) |

Bench model spent 57.5 CPU-s of its 106.7 on the regulator, replica, comparator and model run, which is the work
of bench model_cal.

A fault now reruns 46 CPU-s a corner in place of 65 (trim) and about 53 in place of 108 (model). The normal run
pays the same amounts back, because the parts that both benches of a pair need are simulated twice: codes 64, 0
and 127 of the comparator (43 of 127 bisection steps, about 18 CPU-s) and the calibration's blocks. At tt the
whole CI run changes by +0.2 CPU-s for the comparator and by less than 2 CPU-s for the model, well within the
spread, so the split shortens the faults without lowering the total.

## The faults on the short benches

We applied each patch to a copy of the tree and ran the short bench there.

| fault | corner | figure | row |
|---|---|---|---|
| fault_circuit | tt | cmp_trim_nonmono = 4 (least step -1.76 mV, largest 1.04 mV) | missed |
| fault_circuit_model | tt | model_cal.check_failures = 261 | missed |
| fault_circuit_model | ss | model_cal.check_failures = 275 | missed |

Bench model on the patched copy also gave 261 check failures at tt. At ss the lane now becomes ready with the
slow replica (pull-up code 33, pull-down 28, reset to ready 18.73 us), so the path that prints the count of a
lane that never becomes ready was not needed there. Bench model keeps that path.
