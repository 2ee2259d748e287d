# slvs_drv layout: Via2 painted over Via1 broke both

## Failure
The Metal2-Metal3 wire from the resistor's upper head to the x strap was first drawn with a Via2 array over its
whole length, which included the Via1 array on the head. The kit's deck found 11 V2.a errors (Via2 not 0.19 um
wide), 77 V2.b errors and 11 M3.c1 errors along that head. Earlier, the pad landing's Via2 array reached the edge
of its metal and gave four M3.c1 and four V2.c1 errors at the landing's corners.

## Cause
In Magic a Via1 and a Via2 area both live on the Metal2 plane, so painting one over the other replaces it, and the
cuts are generated from the leftover pieces. Via arrays are cut 0.05 um inside their area, so an area equal to the
metal leaves corner cuts without the endcap enclosure.

## Fix
Via2 is painted only where there is no Via1: beside the resistor on the x wire and on the pad wire, and between
neighbouring drain columns on the x strips (proc x_strip). Every Via2 array is inset 0.1 um from its metal
(proc m23). DRC is clean.

Runs: `make layout`, then `signoff run signoff/slvs_drv.toml --only drc,lvs,pex` on the drawn layout (no corner).
