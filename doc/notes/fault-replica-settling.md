# Slow replica inputs are measured as fast ones

We planted a 10 pF capacitor on the replica's inp (XCP drawn 258 um wide instead of 25.8 um) to see which row
catches a replica that settles too slowly. Bench calrep (`signoff sim signoff/crislane.toml calrep`, schematic)
reported rep_tau_ns = 5.49 ns at tt, 2.91 ns at ss and 7.74 ns at ff, against 3.17 ns (tt) and 3.71 ns (ss) for
the clean replica. Row rep_settle (at most 5 ns) failed at tt and ff only, and the slowed replica read faster than
the clean one at ss.

The model did not notice it at all. In the driver bench at tt (`python3 benches/driver.py` through `signoff sim`,
model calibration, transistor driver) the model took rep_tau_ns = 5.37 ns, moved the pull-down code from 14 to 16
(48.2-48.5 Ohm against 49.7-50.1 Ohm clean) and kept the pull-up table. Reset to ready stayed at 16.437 us.

The settling deck that run wrote, with its record lengthened from 30 ns to 300 ns, gives 33.0 ns (pull-up step)
and 29.7 ns (pull-down step) through the same fit. The inputs really settle ten times slower.

## Cause

- The settling fit in benches/calrep.py fitted the decay of |dv/dt| between 30 % and 1 % of its peak, in a record
  that ended 25 ns after the code step. The peak and most of that range belong to the fast part of the response,
  and nothing checked that the record reached the new code's DC value, so a slow tail was never fitted alone. The
  time constant came out short by an amount that depends on the corner.
- The SAR waits the settle register (2 wclk, 12.8 ns) after every code change, whatever the measured time constant
  is. The model never compares the two, so a slow replica shows up only as different codes and never in
  model.ready_us. Model runs at tt with only rep_tau_ns edited in the parameter file gave 16.42-16.44 us for every
  value from 0.3 ns to 100 ns, and a pull-up code of 16 instead of 23 at Vs code 27 for 31.7 ns.

## Fix

- The settling deck of benches/calrep.py now takes an operating point at the new code before each step and fits
  log |v - v_final| between 30 % and 1 % of the step. The record runs 300 ns past the step, and the fit fails when
  the tail has not stayed within 1 % of the DC value over the record's last tenth.
- The model checks at every replica comparison that inp - inn lies within a quarter of the present code's step
  of its settled value, and counts every miss in model.check_failures (doc/notes/replica-settle-wait.md).

With both input capacitors drawn ten times too wide (tests/faults/calrep_slow_inputs.patch), a scratch bench that
runs only the settling function of benches/calrep.py on the schematic read these values:

| corner | pull-up step | pull-down step | clean pull-up | clean pull-down |
|---|---|---|---|---|
| tt | 31.2 ns | 29.8 ns | 3.23 ns | 3.10 ns |
| ss | 39.4 ns | 37.0 ns | 4.08 ns | 3.83 ns |
| ff | 24.8 ns | 24.0 ns | 2.57 ns | 2.50 ns |

With a 200 ns record the slowed replica failed at ss (still 0.6 % of the step from its DC value at the end of the
record), which is why the record is 300 ns long. In the model bench on the patched netlist
(`signoff sim signoff/crislane.toml model --corner X` in a patched copy of the tree) model.check_failures was 333
at tt and 397 at ss, against 0 on the clean netlist. At tt the calibrated codes moved to pull-up 16 and pull-down
24, from 23 and 13. Reset to ready stays near 18.2 us, because the waits are counts.

## The fault at ss: a lane that never becomes ready

In the first clean-clone CI run with this fault (`bash .ci/run`, faults check), the patched model caught the slip
at tt and ff (335 and 336 check failures) but not at ss. There the slowed replica pushed the pull-up to code 63 at
Vs code 1, zcal set cal_err, TxReadyHS never rose, and benches/model.py raised before printing any figure. The
model_checks row then had no value at ss, so the fault did not count as caught.

The model bench now keeps the check count of a lane that never becomes ready and prints it with cal_err, and it
leaves out every figure of a ready lane (reset to ready, return time, eye), so those rows read as not measured and
fail. With the patch at ss (`signoff sim signoff/crislane.toml model --corner ss` on a patched copy, model) the bench
printed 62 check failures and cal_err 1, row model_checks missed, and reset_ready and lp_return read as not measured.
