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

- The settling fit in benches/calrep.py takes the record's last sample, 25 ns after the code step, as the final
  value. A tail that has not settled by then is normalised to itself, and the fitted time constant comes out short
  by an amount that depends on the corner.
- The SAR waits the settle register (2 wclk, 12.8 ns) after every code change, whatever the measured time constant
  is. The model never compares the two, so a slow replica shows up only as different codes and never in
  model.ready_us. Model runs at tt with only rep_tau_ns edited in the parameter file gave 16.42-16.44 us for every
  value from 0.3 ns to 100 ns, and a pull-up code of 16 instead of 23 at Vs code 27 for 31.7 ns.

## Fix

- Take the final value from the DC operating point of the new code (or run the record past 8 time constants), and
  fail the measurement when the tail has not reached the fit's lower bound inside the record.
- Have the model check at every rising cmp_ck that inp - inn lies within a quarter of the comparison's LSB step of
  its target, and count a miss as a check failure. Setting the settle register from the measured time constant
  would be the other way, but every extra wclk of settle costs about 1.55 us of reset to ready (16.44, 19.53,
  25.73 and 36.57 us for 2, 4, 8 and 15 wclk in the model at tt), which leaves room for 4 wclk at most.
