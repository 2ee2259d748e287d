# slvs_drv layout: the rppd heads and a strap tapped at its end added 2 to 3 Ohm

## Failure
The first clean layout had the series rppd beside the top of the x strap, which was 2.5 um of Metal2 alone, and
the generator's single row of 14 Via1 cuts on each resistor head. With Magic's resistance extraction the driver's
resistance at a fixed code rose against the capacitance-only extraction by 3.5 to 4.4 Ohm at tt: 3.5 Ohm at
pull-up code 63, 4.3 Ohm at code 4, and 4.0 to 4.4 Ohm on the pull-down. The pad's own path to the resistor read
2.2 Ohm.

## Cause
Magic's extraction counts 20 Ohm a Via1 cut and 22 Ohm a diffusion contact. One row of cuts on a head is about
1.4 Ohm. The pull-down's current also ran the whole strap, about 23 um of 2.5 um Metal2 (about 1 Ohm), from its
row to the resistor at the top.

## Fix
Each head's Metal1 is widened away from the body and carries 62 Via1 cuts. The strap is 3 um of Metal2 and
Metal3, the x strips carry Metal3 over their Metal2, the rails are Metal1 and Metal2 joined along their length,
and the resistor sits at the strap's middle. The rise is now 1.4 to 2.3 Ohm on the pull-up and 2.3 to 2.8 Ohm on
the pull-down at tt, and what is left is mostly the units' own diffusion contacts and the rppd's poly contacts,
which the layout cannot widen. The best codes with resistance extracted still reach 50 Ohm: err_ohm 0.704 at tt,
0.387 at ss and 1.086 at ff. The kit's MOS model already carries a series resistance per width (rsw1), so the
units' contacts are partly counted twice, and the sign-off keeps the capacitance-only extraction.

Runs: `signoff sim signoff/slvs_drv.toml drvreach --corner tt` (extracted layout, capacitance only) and the same
bench from a scratch copy of signoff/slvs_drv.toml with parasitics = "rc" (not kept) at tt, ss and ff. The rise
at each code is read from the two tt runs' sweep files at the same code and Vs code (0, 12 and 31). The figures
before the fix come from the same pair of runs with the bench's predriver schematic, those after it from the
bench with ideal gate sources (the two agree within 0.001 Ohm at tt).
