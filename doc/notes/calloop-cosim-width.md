# calloop: the co-simulation hung on a 34-bit output vector

## Failure
The first calloop deck never left t = 0 in ngspice's progress line. After more than 100 CPU-s the
logic's trace file was still empty, although the first trace line is due at about 30 ns.

## Cause
The wrapper around zcal drove one 34-bit output vector through d_cosim (Icarus, simulation = "ivlng"). With
ngspice 45, a d_cosim output vector wider than 32 bits hangs the transient at the first clock edge that changes
the upper bits. We found this with a bare counter behind the same bridges and clock, in scratch decks with no
transistors. At 32 bits or fewer the counter ran to the end and counted correctly. At 33 and 34 bits it hung
every time.

## Fix
The wrapper's output vector now carries only what the replica and the comparator need: vsc, pu, pd, the six
cal_ lines, cmp_ck and cmp_trim (29 bits). busy, done, err, sense_err and vs_timeout go to the logic's trace file
instead. A unit test checks the vector width against the bench's pin list and holds it to 32 bits or fewer.
