# lpdrv: the first sizing left the fastest edge at 15.0 ns at ff

## Failure
The LP driver was first sized with its series rppd at 6 x 8.1 um (about 362 Ohm at tt) beside a 40 um PMOS and a
13 um NMOS, for a 10-90 % edge near 20 ns at tt. Bench lpdrv then read these figures (schematic):

| corner | rise_ns | fall_ns | edge_min_ns | edge_max_ns |
|---|---|---|---|---|
| tt | 20.00 | 20.02 | 17.39 | 20.02 |
| ss | 22.54 | 22.49 | 20.00 | 22.54 |
| ff | 17.53 | 17.86 | 15.03 | 17.86 |

The fastest edge at ff sat 0.03 ns inside the specification's 15 ns, while the slowest at ss kept 2.5 ns from 25 ns.

## Cause
The edge is 2.2 RC of the driver's resistance and the line, and two things the driver cannot change spread it.

- Which lines move. With txm held, a moving txp charges its capacitance to ground and the mutual capacitance to
  txm. When both lines move together, the mutual capacitance carries no charge, so the load is about 10 % lighter
  (tt: 19.2 ns against 21.0 ns at the pad).
- Where it is measured. The far end's 10-90 % time is up to 5 % shorter than the pad's, because the pad takes an
  instant step of about 11 % of the swing across the line impedance, so its 10 % point comes at once, while the
  far end starts from rest.

Over the corners the rppd moves by +11 % (ss) and -10 % (ff), and the devices by +35 % to -30 % on an eighth of the
resistance, so the edge spans about 1.48x from the fastest case at ff to the slowest at ss. The first sizing put
the centre of that span too low.

## Fix
The rppd is now 6 x 8.8 um (392 Ohm at tt), which centres the span between the limits: edges run from 16.16 ns
(ff, both lines, far end) to 23.62 ns (ss, one line, pad), so about 1.2 ns from either limit. Zout is 388 to
507 Ohm. A smaller share of MOS resistance would narrow the span only slightly (about 1.46x with devices twice as
wide) and would add about 20 fF of drain capacitance on the HS pad.

Runs: `signoff sim build/scratch/lpdrv.toml lpdrv --corner tt` (and ss, ff), a scratch configuration with the
lpdrv and slvs_drv cells and bench lpdrv (benches/lpdrv.py), schematic with wire-load estimates. The crossed
corners of benches/crossed.toml, run the same way with the lpdrv bench, gave edges of 17.00 to 23.20 ns.
