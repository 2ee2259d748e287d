# Vs pass device: one 80 um finger read a third of its current

Seen: in the first loop runs (scratch decks, tt) the regulator could not lift Vs above 0.3 V at code 27: the pass,
drawn as `sg13_lv_pmos w=80u l=0.15u` with one finger, gave 1.5 mA where a square-law estimate said 4 mA.

Cause: the kit's PSP model is fitted for finger widths up to about 10 um. At w/ng = 80 um the same device reads
3.8 mA at full gate drive against 12.0 mA for w=80u ng=8; at L = 0.15 um a 20 um finger already reads 0.31 mA
against 0.49-0.50 mA for 10, 5, 2 and 1 um fingers (dc sweep at Vsd = 0.8 V, tt). NMOS devices drift more
gently with finger count (1.69 mA at one 20 um finger against 1.03 mA at twenty 1 um fingers, Vgs 0.7 V).

Fix: every wide device in the regulator is split into fingers of 5 um or less (`ng`): the pass 60 um in 12
fingers, the dummy switches 160 um in 32 and 48 um in 12, the amplifier's sinks, cascodes, tail and pair in
4-5 um fingers. Matched pairs use the same finger width on both sides; the DAC's 7/8 unit keeps the unit's
width and stretches its length.
