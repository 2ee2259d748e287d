# dff: tcq of 235 ps at ss

**Failure.** The first flop (transmission-gate master and slave, clocked keepers, qb = not s and
q = not not s) measured tcq 235 ps at ss for q rising (limit 150 ps); 168 ps at tt.
Run: a scratch deck that is not kept, one clkbuf-driven flop, q and qb each loading a 1.5 um gate and q also a
dff input, schematic.

**Cause.** q was two stages behind the slave node, and the slave node rose only once ckn had fallen, against
its keeper until then. A second try (differential slave written by nmos pass gates only into a weak
cross-coupled pair) left the rising side to the nmos and the keeper pmos: 186-200 ps at ss.

**Fix.** The master provides both polarities (mb and mt, settled during set-up); the slave is a differential
latch written through full transmission gates (nmos on ck for the falling side, pmos on ckn for the rising side)
into a weak cross-coupled pair; q and qb are each one inverter after the slave, with a low threshold so the
slower rising side acts sooner. With eight flops on one clkbuf (the CK3 rank) the slower clock edge cost about
10 ps, so the slave gates and mt were widened: the same scratch deck with 8 flops on one clkbuf, ss: 133 ps.
`signoff sim signoff/crislane.toml serpath --corner tt` (and ss, ff) on the schematic, worst over 140 flop output
transitions: tcq_ps = 93.2 / 130.9 / 68.1.
