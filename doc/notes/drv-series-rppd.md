# slvs_drv: a 40 % series rppd left no room for the pull-up's code range

## Failure
The driver was first sized with a series rppd of about 40 % of the 50 Ohm (Rs about 20 Ohm) between node x and
the pad.
With it, the 6-bit pull-up could not hold both design targets at once: needed codes at least 4 LSB from either rail
at every corner and Vs code, and half an LSB at most 1.5 Ohm.

## Cause
The pull-up NMOS sees VDD at its gate and x = 3/4 Vs + I Rs at its source, with body effect, so its width needed
for 50 Ohm spans about 7.3x at Rs = 20 Ohm (ff/50 mV against ss/450 mV; DC runs of one unit at the 50 Ohm bias
of every code and corner). With a base of b units, codes 4..59 reach a span of (b + 59) / (b + 4), and half an LSB
of at most 1.5 Ohm needs b + 4 >= Rtr / 3 units at the strong end (Rtr = 50 Ohm - Rs). Together the span cannot
exceed about 1 + 165 / Rtr: 6.3 at Rs = 20 Ohm, short of 7.3.

## Fix
A larger Rs shrinks the transistors' share: the allowed span grows faster than the needed one (Rtr 15 Ohm at
Rs = 35 Ohm: 12 allowed, about 7.8 needed). slvs_drv now uses one rppd of about 35 Ohm (70 %), pull-up units of
4.55 um with a one-unit base, pull-down units of 2.6 um with a three-unit base. A side gain: the pull-down
trimmed once at Vs code 12 now stays within 0.7 Ohm of 50 Ohm over all Vs codes (R2's drift budget is +-2 Ohm).
The cost is transistor width (pull-up 291 um, pull-down 88 um) and so predriver charge. The 1/4-scale replica
(calrep) must scale this Rs alike.

A first sizing from 1 um wide test units predicted a larger span than the real 4.55 um units show (narrow-width
effect); the final sizes come from the full-block code search, benches/drvcodes.py --table.

Runs: the drvtable bench (`python3 benches/drvcodes.py --table`, cells predrv and slvs_drv) at tt, ss and ff on
the schematic, from a scratch configuration that is not kept while the block changed. The final block repeats with
`signoff sim signoff/crislane.toml drvtable --corner tt` (and ss, ff).
