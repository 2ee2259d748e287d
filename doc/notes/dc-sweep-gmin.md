# DC sweeps fell into gmin stepping at every code step

The last clean sign-off run took 10,548 CPU-s against the 10,000 CPU-s budget. Its logs showed dynamic gmin
stepping again and again in the DC decks that step a digital code: vsdac 22 times a run, model_drvtable 96,
calrep_dc 20, vsreg_char_dc 22, drvcodes_table up to 36 and calrep_driver 83 (tt).

## Cause

A DC analysis solves its first point from scratch, and each later point from the one before. The decks stepped
codes in two ways that both start Newton far from the solution.

- A new analysis for every code (model_drvtable ran 96 sweeps, calrep_dc eight sweeps and twelve `op`s). Each
  first point was solved from scratch and went through gmin stepping.
- A code sweep in binary order, where one step flips up to six enable bits at once (vsdac, vsreg_char_dc,
  drvcodes). In a nested sweep the inner source also jumps back to its start at every outer step.

In the driver decks a second effect added to it. Off unit stacks leave internal nodes held only by leakage, which
leaves the matrix near singular, as the replica's first bench had found.

## Fix

Every code table is now one DC sweep along a path of bench states (`benches/dcpath.py`). A swept index runs
through the states, and each control is a piecewise-linear source of the index that holds each state at its
integer position. The points at the states' positions are picked out, and the codes and Vs that the pins carried
are read back and checked.

- Driver and replica tables visit the codes in Gray order, with Vs going forward at one code and back at the
  next, so each step switches one unit group or moves Vs by one table value. The driver decks (drvcodes,
  model_drvtable) got the replica's 100 MOhm shunt at every node, which draws about 10 nA a node against the
  pad's milliamps.
- The Vs regulator decks (vsdac, vsreg_char_dc) keep binary order, because there Vs moves by one LSB a step,
  whereas in Gray order an MSB step moves Vs by 16 LSB. Instead, each bit ramps from one code to the next over
  24 sweep points. The sweep steps an integer index, because a sweep of the code in steps of 0.05 lost its last
  point to rounding.
- Ramped enables did not help the driver or replica decks. Gate voltages half way between the rails sent more
  points into gmin stepping than a clean one-bit step. The driver table deck of drvcodes, with the shunt, went
  through it 16 times with 8 points a code step and twice with one.

Each deck now goes through gmin stepping at its first point and a few times more, except the replica's tables at
ff (below). vsdac does so about 3 times a sample at tt and 8 at ff.

## The replica tables were not converged

With abrupt steps and default tolerances, the replica bench (`calrep`, Vs codes 0, 12, 27, 31) moved its
crossings by up to 0.4 LSB against the reference run. We reran the deck with `reltol=1e-6` and found that both
runs were off, by up to 0.1 mV (tt) and 0.15 mV (ss) of inp - inn. That is close to a comparator trim step,
because inp - inn is the difference of two nodes near 0.3 V, and the default reltol only holds each to about
0.3 mV. The DC table deck of `calrep.py` now runs at `reltol=1e-6`, which cost about a tenth more CPU (ff). The
nine-Vs tables of the model were within 0.007 mV of the tight run either way, and the driver tables at default
tolerance were within 0.016 Ohm of it near 50 Ohm, so the driver decks keep the default.

## CPU

Per deck, ngspice alone (`/usr/bin/time`, one process on the shared 8-core machine, so a few seconds of noise),
the reference run's deck against this one:

| Deck | Corner | Before (CPU-s) | After (CPU-s) | gmin stepping before / after |
|---|---|---|---|---|
| vsdac, 30 samples, sum of analysis times | tt | 350.3 | 139.9 | 666 / 90 |
| | ss | 316.4 | 114.0 | 685 / 98 |
| | ff | 303.4 | 192.5 | 571 / 229 |
| model_drvtable | tt | 61.7 | 11.3 | 96 / 1 |
| vsreg_char_dc | tt | 26.0 | 6.9 | 22 / 1 |
| drvcodes_table (bench drvtable) | tt | 45.6 | 24.0 | 36 / 2 |
| calrep_dc, nine Vs values | tt | 36.8 | 32.8 | 20 / 6 |
| | ss | 37.1 (at reltol=1e-6) | 31.3 | 20 / 5 |
| | ff | 29.8 (34.6 at reltol=1e-6) | 42.5 | 16 / 20 |

The replica's path does not pay for itself. At ff it still goes through gmin stepping 20 times, mostly inside
the pull-up tables, and ramping the two or three upper enable bits did not change that. Over the three corners it
costs the same as the old deck at the tighter tolerance.

Per bench, `signoff sim signoff/crislane.toml BENCH --corner C -j 1 --out build/scratch/run_BENCH_C`,
schematic, the bench's bench_cpu_s:

| Bench | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| model | 208.3 / 149.2 | 220.1 / 144.6 | 215.5 / 153.3 |
| calrep | 126.3 / 46.7 | 70.3 / 50.1 | 102.1 / 57.7 |
| drvtable | 45.6 / 24.0 | 24.2 / 22.3 | 32.2 / 24.7 |
| driver | 185.7 / 166.8 | 180.0 / 148.3 | 149.4 / 142.8 |

The calrep bench gained most from the driver code search inside it (calrep_driver, 83 gmin steps at tt, now 2).
Every figure of these benches came out as in the reference run, to the last printed digit or within 0.002 Ohm
and 0.01 mV, except rep_err_ohm of bench calrep (tt 0.060 to 0.063, ss 0.104 to 0.034, ff 0.060 to 0.062), which
the tighter tolerance moved. At ss the reference read inp - inn = 0.160 mV at Vs code 27 and pull-up code 42, and
an operating point solved from scratch at that state gives 0.0064 mV at reltol=1e-3 and at 1e-9, as the new
table does.

## The driver bench's loop

Bench driver still solved its 68 loop cases as separate operating points, 34 of them through gmin stepping
(62 CPU-s of 166 at tt). The cases are now one sweep path with a 100 MOhm shunt at every node. A first try ramped
each changed code bit over four sweep points, which held the predrivers' inputs at mid-rail and sent 34 points
into gmin stepping again (48 CPU-s). One sweep point per case, each case reached in a single step from the last,
took 7.6 CPU-s with one gmin stepping (the first point). At the default reltol those points settled up to
0.04 Ohm away from the separate operating points, and reltol=1e-5 brought every case within 0.0012 Ohm of them.
These figures are from the loop deck of the bench's tt run, re-run on its own (scratch script, not kept).
