# calcmp: the decision-time runs missed the threshold under mismatch

## Failure

`make calloop-full` stopped on its first mismatch sample at tt (`signoff sim signoff/crislane.toml calloop_full
--corner tt --samples 3`, schematic, commit 9d8bc8b): "decision time: q never rose after the clock edge". Samples 2
and 3 ran through. The comparator's characterisation measures the decision time 10 uV above and below its
threshold, and the run from q = 0 at the threshold plus 10 uV never rose.

## Cause

The threshold came from the bisection session, whose decisions start from the operating point the solver finds
with only a hint on the latch's nodes. The decision runs start from q held at 0 (rising run) or 1 (falling run) as
an initial condition. Sample 1's comparator has 2.33 mV of offset, and its threshold moved with the state it
started from: the same rising deck, rerun in a scratch folder at 50, 200 and 1000 uV above the bisection's
threshold, rose at each, so the threshold of a run from q = 0 lay 10 to 50 uV higher. At tt, ss and ff without
mismatch the two starts had agreed within 10 uV.

## Fix

Each side's threshold is now bisected from the state its runs start from (q = 0 for the rising runs, q = 1 for the
falling runs), in two more bisection sessions of 15 steps (benches/calcmp.py, timing). The offset figures still
come from the bisection from rest.

- Bench calcmp at tt (`signoff sim signoff/crislane.toml calcmp --corner tt`, schematic): cmp_tdec_ns 0.995
  against 0.989 before, cmp_tau_ns 0.0260 against 0.0248, the other figures unchanged; 52.8 CPU-s against 41.8.
- `signoff sim signoff/crislane.toml calloop_full --corner tt --samples 2` (schematic): both samples ran through,
  sample 1 included, each within 1 LSB of the model (code_dist_lsb 1), pull-up 49.49-50.25 Ohm and pull-down
  49.45-49.79 Ohm.
