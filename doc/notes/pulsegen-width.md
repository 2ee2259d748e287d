# pulsegen: fall path 29 ps slower than the rise path

**Failure.** First sizing (nand pmos 1.6 um, output inverter 1.5/3 um, transmission gate 0.6/1.2 um): pulses
29 ps (tt), 42 ps (ss) and 21 ps (ff) wider than the spacing of their two clock edges (limit 15 ps).
Run: a scratch deck that is not kept, two clkbuf-driven phases into two pulsegen, each loaded by two 1.5 um
gates, at each corner, schematic.

**Cause.** The fall path (ckb inverter, one nand pmos pulling pb up into a 4.5 um output inverter) was slower
than the rise path (transmission gate, series nmos of the nand).

**Fix.** Nand pmos 3 um (both, so cka and ckb see alike loads), output inverter 1/2 um (two mux gates are only
~6 fF), transmission gate 0.45/0.9 um. Same deck: width error -1.3, +1.0, -0.6 ps (tt, ss, ff).
`signoff sim signoff/crislane.toml serpath --corner tt` (and ss, ff) on the schematic: pulse_width_err_ps = 1.17 /
2.52 / 0.69.
