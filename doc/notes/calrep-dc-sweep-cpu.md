# calrep: the first code tables did not finish in 10 minutes

## Failure
The first replica bench swept every code once per Vs value and half state, in binary order. At tt it had not
finished after 10 minutes (the bench's `minutes` then), each 64-code pull-up sweep taking about a minute.

## Cause
Two things. Each code step needed 20-35 Newton iterations, and at most codes ngspice fell back to gmin stepping,
because the internal nodes of the off unit stacks are held only by leakage and leave the matrix near singular.
Second, every code step is expensive (a few unit gates switch through two logic stages), and the sweep paid it
once per point.

## Fix
- `.options rshunt=1e8` in the DC deck. Against a run without it, the crossings move by under 0.02 LSB at ss.
- Vs is the inner sweep (an index into a pwl bench source) and the code the outer one, so the code changes once
  for every Vs value instead of once a point. This gave about 5.6 iterations a point against 22.
- Codes are swept in Gray order, one unit group switching a step, which saved about a fifth of the iterations.

`characterise` now takes 45-50 CPU-s for nine Vs values at each corner, and bench `calrep` 68-125 CPU-s, of which
the driver's code search (benches/drvcodes.py) took about 75 CPU-s at tt. Runs: `signoff sim` of the bench at tt, ss and ff,
and of `characterise` alone, in a private configuration with cell calrep, on a loaded 8-core machine.
