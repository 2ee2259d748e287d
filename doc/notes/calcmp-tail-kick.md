# calcmp: common-mode kick of a fully switched tail

**Failure.** The first comparator had its tail current source in series with a clock switch and nothing else in
the pair while ck was low. At ck rising, v(inp) rose from 0.300 V to 0.456 V, a common-mode kick of 156 mV into
the replica's 12 kOhm and 1 pF (scratch deck, one decision at 0.3 V common mode and +1 mV, tt, schematic).
At the 0.42 V common mode this would have pushed the comparison to 0.58 V, past the tail's headroom at ss.

**Cause.** With the tail off, the pair discharged its tail node into the reset integration nodes until it sat at
the input level. At the clock edge the tail node jumped by a volt, and the gate capacitance of the pair
(about 0.3 pF each) coupled the step into both inputs.

**Fix.** A 5 % copy of the tail (xmk) stays on while ck is low, so the pair is always in inversion and its tail
node moves only about 0.2 V at the edge. The integration nodes' resets carry that current. It costs 43 uA while
the clock is stopped (121 uA for the whole comparator, tt). What is left is common mode: in the final design the
inputs rise by up to 0.2 V after the decision, when both integration nodes reach the tail and the pair turns off,
and they sit 34 mV low at the next edge (scratch deck, 1 mV at 0.36 V, tt, schematic).
