# slvs_drv layout: substrate ties drawn as all contact missed Cnt.c

## Failure
The first drawn driver had its vss rail and the ring around the block painted in Magic as substrate-contact areas
(psc), the ring 0.6 um wide. The kit's KLayout deck found 208 Cnt.c errors (Activ enclosure of Cont under 0.07 um)
and 212 Cnt.g2 errors (pSD overlap of Cont under 0.09 um), the first of them listed on the ring's right-hand side.

## Cause
Magic cuts a contact area into contacts on its own grid. In a 0.6 um band the two columns of cuts came out at
0.02 um and 0.08 um from the two Activ edges, so one column sat almost on the edge.

## Fix
Each tie is now drawn as p+ diffusion (psd) with Metal1 over it, and the contacts as a 0.34 um strip in its middle,
at least 0.25 um inside the diffusion (proc tie in layout/slvs_drv.tcl). The ring is 0.8 um wide. DRC is clean.

Runs: `make layout`, then `signoff run signoff/slvs_drv.toml --only drc,lvs,pex` on the drawn layout (no corner).
