# calloop: the comparator's kick through unlike source networks

## Failure

Row calloop_code read 2 LSB at ss: with Vs from the regulator and the replica carrying the driver's wiring, the
loop on transistors stored pull-down 26 at Vs code 12 against 24 on the model and a DC balance of 24.94
(doc/notes/calloop-pd-ss.md). The loop stored one code above the balance on the pull-down at every corner, and
pull-ups tended to fall one below.

## Cause

Every comparator decision lifts both inputs by about 80 mV within the 0.8 ns before the latch fires (the tail
and the integrating nodes couple through the 256 um pair), and the inputs' source networks take that charge back.
The two inputs of a comparison had unlike networks:

- the divider side (tap_pd for the pull-down, tap_pu for the pull-up): three 2 x 30.7 um rppd units and a 40 um
  switch, with about three times the spread capacitance and the switch's junction;
- the direct side (src_caln, src_calp): one 2 x 20.37 um rppd of the same 2.667 kOhm, whose far end is calp or
  caln, a node of 150 Ohm at the balance (a divider tap sees a ninth of that).

In a kick the direct side's source node rose 0.83 mV further than the divider side's by the time the latch fired
(0.61 mV at the inputs themselves). The
auto-zero shorts both inputs onto src_caln and sees none of it. So the pull-down comparison (direct side on inp)
read high and the pull-up comparison (direct side on inn) read low. The slow part of the same mismatch, the 133 Ohm
of calp or caln, left a different residue of each decision 12.8 and 25.6 ns later.

## Measurement deck

A scratch deck of calrep and calcmp at ss (schematic), Vs from a source at 205.756 mV, trim 62, cmp_ck through
sg13g2_buf_2 with 6.4 ns pulses at 20, 32.8, 45.6, 71.2 and 84 ns (12.8 and 25.6 ns apart, as in the loop),
`.options trtol=1`, a 20 ps maximum step. Pull-down comparison: pull-down 25 with the half unit on, pull-up 32.
Pull-up comparison: pull-up 16 with the half unit on, pull-down 25, sel high. Auto-zero: az high. A source in
series with inp was stepped in 25-100 uV. The error is the flip voltage's negative less inp - inn at the operating
point before the first edge; the auto-zero's is the flip voltage's negative. An LSB is about 0.29 mV there. Each
run took about 35 CPU-s.

| variant | auto-zero | pull-down, 12.8 ns | pull-down, 25.6 ns | pull-up, 12.8 ns | pull-up, 25.6 ns |
|---|---|---|---|---|---|
| as drawn | -0.025 | +0.07 .. +0.17 | +0.17 .. +0.27 | -0.18 .. -0.08 | -0.28 .. -0.18 |
| attempt 2 | -0.14 .. -0.13 | -0.23 .. -0.18 | -0.23 .. -0.18 | below -0.38 | below -0.38 |
| attempt 3 | -0.025 | 0.00 .. +0.02 | 0.00 .. +0.02 | -0.03 .. +0.02 | +0.02 .. +0.07 |

All in mV. With 5 pF or 20 pF on each of calp and caln (scratch only), caln moved 1.1 or 0.35 mV in a kick in
place of 3.7 mV, and the pull-down errors stayed in the as-drawn ranges (+0.07 .. +0.12 mV at 12.8 ns, above
+0.12 mV at 25.6 ns), so caln's own motion is not the main term. Shorter direct resistors alone (18.5 and 17.5 um) matched the source nodes inside the window but
left the residue unlike: pull-down errors above +0.17 mV at 12.8 ns.

## Attempt 1: direct resistors shortened to match the divider's DC source resistance

XRTP and XRTN 19.34 um (2.534 kOhm), so that with the 150 Ohm of calp or caln they meet the tap's 2.667 kOhm plus
a ninth of 150 Ohm. In the scratch deck the residue of a decision became the same on both inputs (inp - inn before
each edge equal to its DC value), but the direct side still rose 0.38 mV further inside the window, and every
pull-down decision at vos 0 read 1.

Bench calloop (schematic; `signoff sim signoff/crislane.toml calloop --corner C`): tt 0 LSB (every code on the
DC balance), ss 2 LSB (pull-down 26 against 24 on the model, balance 25; pull-ups 16 and 34 against 17 and 34),
ff 1 LSB (pull-down 11 against 10). Not kept.

## Attempt 2: attempt 1 and copies of inn's two auto-zero switches on inp

inn carries XMAZD and XMAZU, and inp has no counterpart, so inn carries two more switches' junctions and overlaps. Two off 4 um copies on inp
(XDAZD to src_caln, XDAZU to tap_pu) moved the pull-down comparison from +0.2 to -0.2 mV and the auto-zero to
-0.14 mV, and the pull-up comparison to below -0.38 mV: the pull-down came right at the pull-up's expense, so the
input capacitance is not the cause. Bench calloop: tt 1 LSB (pull-down 15 on the balance, pull-ups 6, 9, 18, 22
against 7, 10, 18, 23), ss 1 LSB (pull-down 24 against a balance of 25, pull-ups 16 and 33 against 17 and 34), ff
1 LSB (pull-up 6 against 7), trim 63 everywhere. The row read 1 LSB at every corner, but the pull-ups fell one
below the balance at five of eight points. Not kept.

## Attempt 3 (kept): the direct side is a copy of the divider

src_caln and src_calp each get a copy of the other input's divider: two units to one end, one unit and a
40 um switch (gate at vdda) to the other, both ends on caln (or calp), so no DC current flows. Units are 29.17 um
(29.05 um beside the switch), 5 % short of the divider's, so that with the 150 Ohm of caln or calp the DC source
resistance still meets the tap's (attempt 1). Now both inputs carry the same spread capacitance and switch
junction, and the errors of every comparison lie within 0.07 mV of the auto-zero's (table above).

Bench calloop (schematic, extracted (capacitance) driver; same command):

| corner | pull-down | pull-ups | model | DC balance | code_dist_lsb | trim |
|---|---|---|---|---|---|---|
| tt | 15 | 7, 10, 18, 23 | 15; 7, 10, 18, 23 | 15; 7, 10, 18, 23 | 0 | 62 |
| ss | 25 | 16, 34 | 24; 17, 34 | 25; 17, 34 | 1 | 62 |
| ff | 10 | 7, 11 | 10; 7, 11 | 10; 7, 11 | 0 | 62 |

Every transistor code but one lies on the replica's DC balance. The exception is the ss pull-up at Vs code 12,
whose balance lies 0.022 mV from its half decision (0.08 LSB). The model's pull-down at ss stays one below, from
its one-seed auto-zero (doc/notes/calloop-pd-ss.md). Bench calrep at tt, ss and ff: rep_error 0.033, 0.039 and
0.043 Ohm, rep_settle 3.12, 3.94 and 2.49 ns, rep_off 0.23, 2.75 and 0.07 nA, az and swap within 0.0006 mV.

Cost: six more 2 um rppd units and two 40 um switches, about 400 um2.
