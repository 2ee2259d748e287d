# Model: driver tables cost 260 CPU-s a corner

The first driver characterisation reused the code sweep of `benches/drvcodes.py`: a DC sweep over every code at
each of nine Vs values, 864 operating points. At tt it took 259 CPU-s (`signoff sim build/scratch/model.toml
mparts --corner tt`, schematic), most of the 300 CPU-s that the whole block characterisation may take.

## Cause

A step of the code flips up to six enable bits at once, so each point of a code sweep starts far from its
solution and ngspice falls back on gmin and source stepping. The Vs dimension is smooth.

## Fix

`model/measure.py` now sets each code once and sweeps Vs under it (nine values from code 0 to code 32 in steps of
four), so each point continues from its neighbour. The tables keep every code at every Vs value. The same
characterisation at tt then took 57 CPU-s, and the codes nearest 50 Ohm came out as before (pull-up 9 and
pull-down 14 at Vs code 0).
