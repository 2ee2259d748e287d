# predrv: first predriver skewed the rails and slowed the bases

## Failure
The first predrv (NAND3 of d, en and hs per segment, then an inverter; dp from two inverters, dn from one
inverter) gave, in a two-half transient with 50 Ohm lines and a 100 Ohm far end at tt: the pull-down base gate
10-90 % edge 137 ps, pull-up and pull-down gates 49 ps apart on the rising data edge (both on: about 48 ps a
transition, Vs current peaks of 7.3 mA on a 2.3 mA mean), and 100-110 ps differential pad edges. A second try
with dn from a single slow inverter (fan-out 8, to match dp's two stages) matched the 50 % points but made dn's
edges 170 ps, which slowed every pull-down NAND.

## Cause
Three things: the bases had been resized (the pull-down base to three units) without resizing their predriver
stages; a three-high NAND stack with the data device in it made each segment slow; and a phase splitter with one
inverter on one rail and two on the other cannot be both equal in delay and sharp on both rails.

## Fix
- The static enables (en[k] and hs) are pre-combined by small gates, so each segment is NAND2(data, e) then an
  inverter, both at fan-out 2.8, small segments at a lower fan-out (s = 1 + 0.16 (5 - log2 units)) for their
  fixed parasitics.
- Phase splitter: dp = four inverters, dn = inverter, always-on transmission gate, two inverters; the
  transmission gate stands in for the fourth inverter's delay without inverting.
- On the pull-down side the NAND2 data PMOS and the inverter NMOS are 1.2x wider, to speed its turn-off.

Result at tt (pull-up code 23, pull-down code 14, Vs code 27): all 13 segment gates within about 10 ps of each
other (every bit enabled), gate edges 47-76 ps, both-on about 14 ps a transition, differential near-end pad
edges about 46 ps, d to pad 242 ps. The run is a scratch two-half transient deck (not committed); the lane bench
is the project's record of these figures.
