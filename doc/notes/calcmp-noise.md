# calcmp: how the input noise is taken

ngspice's transient is silent, and the comparator has no DC operating point to run .noise on while it decides.
We therefore take the noise of the part that sets it, the input pair and its load, at the integration phase's
operating point, and weight it with the integration window.

## Method

- A transient decision at 10 uV above the threshold (0.36 V common mode, trim code 64) gives the integration
  window T: from ck rising through vdd/2 to the moment the first latch output (x or y, reset high) has fallen
  by 0.1 V. Until then the latch has not started to regenerate, and the pair's difference current is being
  integrated onto a and b. It also gives the level that a and b have reached at that moment.
- A .noise run holds ck high (tail on, resets off), holds a and b at half that level and the latch nodes at vdd
  through 1 kH bench inductors, which set the operating point and are open at the noise frequencies. The inputs
  come from ideal sources, so the 12 kOhm dividers add nothing. The run gives the input-referred density of the
  comparator, from 10 kHz to 200 GHz. KLU is not used, because it breaks .noise.
- An integration over T passes noise with the power response sinc^2(fT), whose noise bandwidth is 1/(2T). The
  density is weighted with it and integrated from 100 kHz, below which the auto-zero at every Vs code removes
  drift. Beyond the first null the lobes are replaced by their mean, so the log grid does not alias them.
- The kT/C of both 1 pF replica capacitors, sqrt(2 kT / 1 pF) at the corner's temperature, is added in power
  for the figure that the model takes (91 uV at 25 C, 102 uV at 105 C).

Not counted: the latch's own noise after the window, divided by the integrator's gain (about 4 from the input
to a latch gate), and the noise of the tail, which is common mode.

## Results

Bench calcmp (`signoff sim` on a configuration with this bench, schematic):

| corner | window (ns) | comparator alone (uV rms) | with kT/C of two 1 pF (uV rms) |
|---|---|---|---|
| tt | 0.563 | 76.0 | 118.3 |
| ss | 0.771 | 84.5 | 132.6 |
| ff | 0.404 | 69.0 | 105.8 |

The density is flat from about 10 MHz (2.54, 3.30 and 1.97 nV/rtHz at 100 MHz for tt, ss and ff). At tt that
density over 1/(2T) alone gives 76 uV, so flicker noise adds little once the floor is at 100 kHz.
