# Mismatch draws repeat in every ngspice run of a sample

We wanted the calibrated pull-up under mismatch (row calrep_mismatch) with the replica, the comparator and the
driver drawn together, and first ran them as separate ngspice runs of one sample.

## Cause

The corner header of a mismatch sample sets `.option seed=N`, and ngspice seeds its generator when it parses a
netlist. Every run of the sample therefore starts the same sequence, and the first devices of any two netlists get
the same values. A scratch deck (not kept) of one agauss resistor, run alone with seed 1, drew exactly the value of
the first resistor of a two-resistor deck with seed 1. The same resistor read in with `source` after the first
circuit, in the same session and without the seed line, drew the next value of the sequence.

So two runs of one sample never give independent blocks. The devices of the second netlist copy the deviations of
the first netlist's devices in the same position. The three mismatch samples of `make calloop-full` have this
flaw, since their loop deck (calrep, calcmp) and driver deck (predrv, slvs_drv) are separate runs.

## Fix

Bench calmc runs one ngspice session a sample. The replica and the driver are one circuit, swept in DC. The
comparator is a second circuit read in with `source` from a file that holds the corner's header without its seed
line, so its devices take the values that follow in the sample's sequence. Within one session, agauss values are
fixed when the circuit is parsed, so every analysis of that circuit sees the same draw.

The driver's gates come from bench sources at 0 and vdd instead of predrv, since predrv's outputs sit exactly
at the rails at DC. The driver's pull-up at tt read 49.660 and 50.223 Ohm at Vs codes 0 and 31 both ways
(`signoff sim signoff/crislane.toml calmc --corner tt --samples 0`, schematic), and the predriver's 160 devices
came out of the sweep. The run took 28 CPU-s against 188 CPU-s with the comparator's decisions simulated in the
replica's circuit, where every transient reloaded the replica and driver devices.
