# calrep: quarter-width replica units read too resistive

## Failure
The first replica drew its units at a quarter of the driver's width (4.55/4 um pull-up, 2.6/4 um pull-down,
L 0.13 um, one finger each). Four such units carry only 80-91 % of one driver unit's current at the same bias,
so at any code the replica path reads more resistive than four times the driver. About 15 Ohm of each 50 Ohm path
is transistor, so the calibration would add units and leave the driver about 1.4-4.6 Ohm below 50 Ohm (estimated
from the ratios below), against about 1 Ohm allowed for the whole replica.

| ratio 4 x I(quarter unit) / I(driver unit) | Vs 50 mV | Vs 450 mV |
|---|---|---|
| pull-up, tt | 0.897 | 0.800 |
| pull-up, ss | 0.884 | 0.764 |
| pull-up, ff | 0.912 | 0.833 |
| pull-down, tt / ss / ff | 0.893 / 0.874 / 0.915 | 0.891 / 0.872 / 0.913 |

Schematic DC runs of single devices at the calibrated bias (pull-up drain at Vs, source at 0.925 Vs, pull-down
drain at 0.075 Vs, gates at VDD), in a private configuration with cell calrep, `signoff sim` at tt, ss and ff.

## Cause
The narrow-width effect of the kit's NMOS model. A 1.14 um device has less effective width and a higher
threshold than a quarter of a 4.55 um device, and the threshold part grows as the overdrive falls, so the error
rises with Vs and at ss.

## What did not work
Widening and lengthening the quarter unit to match: 1.3 um at L 0.15 um keeps the ratio flat against Vs at tt
(0.98-1.00) but gives 0.94-0.97 at ss and 1.02-1.03 at ff, still about 0.6 Ohm over the corners.

## Fix
Every replica unit is four of the driver's own units in series (same width, same length). In deep triode a stack
of four is one device of four times the length with the same channel, so its conductance is a quarter of a unit
at every bias and corner. The same runs give 1.000 at 50 mV and at most 1.009 at 450 mV (ss). The half unit is
eight in series, and Rs' is four of the driver's rppd in series. The cost is gate load: the pull-up replica's
gates carry 1.7 pF in all, which the unit gate inverters are sized for.

With the stacks, bench `calrep` (`signoff sim` with cells calrep, predrv and slvs_drv, schematic) gives the
driver's own code in all five cases, and the driver's distance from 50 Ohm at the replica's balance is at most
0.06 Ohm (tt), 0.10 Ohm (ss) and 0.06 Ohm (ff).
