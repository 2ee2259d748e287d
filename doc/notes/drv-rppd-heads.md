# slvs_drv: a long series rppd spread too far over the corners

## Failure
With the series resistor drawn 10.3 um x 1 um (about 32 Ohm), the ff corner at 50 mV needed pull-up code 4 with
half an LSB of 1.8 Ohm (over the 1.5 Ohm target), while ss at 450 mV needed code 45: the span had moved, not grown.

## Cause
At 1 um length the rppd is mostly sheet resistance, which moves +10 % at wcs and -10 % at bcs and with its small
positive temperature coefficient; Rs came out about +12 % at ss and -12 % at ff. A larger Rs at ss and a smaller
one at ff both widen the span the pull-up must cover.

## Fix
The kit's minimum length, 0.5 um: about 43 % of such a resistor is its contact heads, whose temperature
coefficient (-950 ppm/K) falls at 105 C (ss) and rises at -40 C (ff), against the sheet's corner shift. Rs now
moves about +-5 % over the corners. slvs_drv uses rppd 5.7 um x 0.5 um. The replica must keep the same length (only
the width scales) to keep the same head share and thus the same spread.

Runs: the drvtable bench at ff and ss on the schematic, before and after the change, from a scratch configuration
that is not kept. The final block repeats with `signoff sim signoff/crislane.toml drvtable --corner ff` (and ss).
