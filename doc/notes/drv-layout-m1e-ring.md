# slvs_drv layout: the vs strap 0.2 um from the ring's tie broke M1.e

## Failure
The vs strap on the right of the drawn driver, and rails A and B that join it, ended in Metal1 at x = 36.1 um. The
ring's right-hand tie starts at x = 36.3 um. Over 23.7 um of parallel run the two Metal1 shapes stood 0.2 um apart,
both wider than 0.3 um, where rule M1.e asks 0.22 um. The kit's KLayout deck, as `signoff run
signoff/slvs_drv.toml` runs it and as run_drc.py runs its maximal set (deep or flat), reports no M1.e error there,
so the block's DRC passed.

## Cause
The strap's place and width were literal numbers, with no margin tied to the ring. When the rails and straps went
to Metal1-Metal5 (drv-layout-wire-resistance.md) x_vs moved from 33.5 to 33.6 um and the gap closed from 0.3 to
0.2 um. That is above M1.b's 0.18 um, which the deck checks, and below M1.e's 0.22 um, which it missed here.

## Fix
The strap's width is one variable, vs_width = 2.4 um (layout/slvs_drv.tcl), used by the rails, the strap and the vs
pin. The gap to the ring is 0.3 um. The rails keep 144 cuts of each via and the strap its 60, 67, 78 and 78.

Runs: `make layout`; a scratch KLayout script (not kept) that measures Metal1 to Metal5 space beside lines wider
than the M1.e and Mn.e widths over runs above 1 um found this gap before the fix and none after; `signoff run
signoff/slvs_drv.toml`: SIGNOFF PASS, wiring 462.7 fF (465 before), trim_reach 0.872, 0.494 and 1.354 Ohm at tt,
ss and ff (extracted (capacitance)); `signoff sim signoff/crislane.toml drvwire --corner tt`: 0.001 and 0 Ohm, as
before.
