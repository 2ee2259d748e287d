# slvs_drv layout: EXTBlock from GatPoly alone left the rppd body bare

## Failure
Magic's GDS has no EXTBlock over the series rppd, so layout/extblock.py adds it after Magic has run. The first
version grew the resistor's GatPoly by 0.18 um (Rppd.d) and drew two EXTBlock pieces, one over each head, with a
0.14 um gap over the resistor body. It was seen in the layer dump of build/layout/slvs_drv.gds, before any DRC.

## Cause
Magic writes the body of the resistor on PolyRes (128/0) only. GatPoly (5/0) covers just the two heads.

## Fix
EXTBlock is grown from GatPoly and PolyRes together, which gives one piece over the whole resistor. DRC is clean.

Runs: `make layout` and a KLayout dump of the GDS's layers (no simulation).
