# Vs-present check misread a high reference resistor as a missing Vs

In the bench case rref_high (`+rref_ohm=10000`, logic model, hand-written parameter file) the calibration ended
with vs_timeout set instead of cal_err, after 540 wclk.

Cause. The first check asked only whether the pull-down at code 0 read as too high by more than the trim margin.
With a 10 kOhm reference every pull-down code reads too low, so the answer looked like a missing Vs.

Fix. Vs counts as present when the input exceeds the margin in either direction: the trim is moved the margin below
and above its auto-zeroed value, at pull-down code 0 and then at code 31. Only a missing Vs leaves all four answers
at the offset, and a target near one rail cannot be near both. rref_high then ended with cal_err and vs_stuck with
vs_timeout.
