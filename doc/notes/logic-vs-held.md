# Vs counted as settled after a quiet spell in STOP

The first sequencer counted 32 wclk with the regulator on in STOP and then let the next request wait only LP_WAIT.
No run failed on it, because the lane model settles Vs towards a lower code as fast as towards a higher one. It was
found by reading the sequence after calibration, which ends at Vs code 31 and then applies code 27 in STOP.

Cause. In STOP the dummy load is off, and the pass device cannot sink, so Vs does not come down to a lower code. A
short wait after such a step would raise hs_en with Vs high by several LSB.

Fix. Vs counts as held only after a burst has run at the present code with the regulator on since. A code change,
ULPS, a recalibration or a disabled regulator clears it, and the next request then waits the full VS_WAIT with the
dummy on from the request. The first request after calibration now takes 32 wclk and the returns after it 16 wclk
(case main).
