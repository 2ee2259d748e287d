# calcmp: offset sigma of 2.5 mV from short devices

**Failure.** Bench calcmp_mc (one mismatch sample a run, 30 samples at tt, schematic) gave offsets from
-4.71 to +5.47 mV, sigma 2.5 mV. That is inside the +-6 mV row but leaves little of the +-7.4 mV trim range.

**Cause.** Offset changes for one device at a time (bisections, tt, 0.36 V common mode):

| change | offset moved by |
|---|---|
| input device 2 nm longer (0.13 um) | 1.55 mV |
| latch input device (4/0.13 um) 1 mV higher threshold | 0.22 mV |
| latch input device 2 nm longer | 0.45 mV |
| latch cross-coupled NMOS 1 mV higher threshold | 0.04 mV |

The kit draws a length error of 2 nm sigma for every device, whatever its area, so at 0.13 um each input device
alone gave 1.5 mV sigma. The latch input devices (threshold sigma 5.4 mV at 0.52 um2) added 1.2 mV each after the
integrator's gain of about 4.6.

**Fix.** Input pair 256/0.2 um, latch input devices 12/0.3 um, latch cross-coupled NMOS 3/0.2 um. The same
bench then gave -2.05 to +2.48 mV, sigma 1.16 mV. The longer pair lost 13 % of gm, so the noise rose from 69 to
76 uV at tt and the trim unit was cut from 0.62 to 0.4 um to keep the step at 0.116 mV.
