crislane: cases from the second review of the plan
===================================================

Four cases were raised against the plan (architecture and specification) by reading, before any simulation. Each
is entered here in the project's own words with what it asks of the design, where the rule now stands, and how the
project answers it. A case about a part not built yet carries its rule into that part's description below and a
row in signoff/pending until the part and its test exist.

Case 1: comparator offset trim too coarse for the pull-up at low Vs
--------------------------------------------------------------------
*Held for the plan (arithmetic).* A 5-bit trim over +-8 mV steps 0.52 mV. In the pull-up comparison at the 50 mV
Vs code the replica moves about 0.17 mV per Ohm, so one trim step is worth about 3 Ohm, and an auto-zero that
truncates leaves up to that much. With quantisation (1.5 Ohm), noise (0.75), replica (1) and dividers (0.25) the
sum reaches about 6.5 Ohm against the 5 Ohm that 45-55 Ohm allows.

Rule for calcmp and zcal (not built yet): the offset trim steps at most 0.13 mV (7 bits over the same +-8 mV
range), and the auto-zero SAR ends with a rounding decision, so the residual offset is at most half a step
(under 0.5 Ohm at the 50 mV code). The added steps cost under 2 us of the 20 us reset-to-ready limit. The pullup
row is to be run with mismatch samples as well, so that it sees real comparator offsets.
Pending key: ``review2_case1``.

Case 2: the SAR's final half-LSB decision had no hardware
----------------------------------------------------------
*Held for the plan (logic).* Comparing the replica at whole codes only tells between which two codes 50 Ohm lies,
never which of the two is nearer, so a SAR without a half-unit always ends on one side, up to one LSB (about
3 Ohm) off instead of the budgeted half LSB.

Rule for calrep and zcal (not built yet): each replica path gets a half-unit device (half the unit's width),
switched by a calibration pin (cal_half) that zcal raises for the final decision; the final decision compares at
code + 1/2, so the stored code is the nearer one. The calrep port list and the lane pins gain cal_half.
Pending key: ``review2_case2``.

Case 3: thermal noise of high-resistance replica dividers
----------------------------------------------------------
*Held for the plan (arithmetic).* A 120 kOhm divider tapped at one third has about 27 kOhm of source resistance;
with 50 fF at the comparator input its kT/C noise is about 0.32 mV rms at 105 C, about 1.9 Ohm rms at the 50 mV
code, and an ordinary transient shows none of it. Raising the capacitance to lower it slows the divider past the
SAR's step time; the unequal source resistances of the two comparator inputs also make kickback unequal, which
auto-zero with shorted inputs does not remove.

Rule for calrep (not built yet): dividers of about 12 kOhm with low-resistance switches, about 1 pF on each
comparator input, and equal source resistance seen from both inputs; the switched-out divider stays off (R6) and
the loading of the selected one is part of the replica's design, not an error term. The calibration bench adds the
divider and comparator noise as a seeded random voltage sized from a .noise run (trnoise cannot be seeded), so the
pullup and pulldown rows see it. Pending key: ``review2_case3``.

Case 4: the sequencer's Vs wait against the regulator's settling time
----------------------------------------------------------------------
*Held for the plan (budgets).* No lane pin reports that Vs has settled, so HS-PREP counts clocks; the plan gave no
count, the LP-to-HS budget allowed 100 ns for Vs while the regulator may take 200 ns. A sequencer built to 100 ns
would raise hs_en and drop the dummy load while Vs still settles, and no row would see data sent at the wrong
swing.

Rule for seq (not built yet): from the high-speed request (LP-01, where reg_en and reg_ld rise, R8) to the wclk
edge that raises hs_en and drops reg_ld, the sequencer waits at least 200 ns, the vs_settle limit: 32 wclk periods
of 6.4 ns counted from the request across LP-01, LP-00 and HS-PREP. The model asserts that hs_en never rises
before the settling time measured by vsstep at the corner. The vsstep bench already holds the regulator to this:
its handover (reg_ld falls, the driver load switches on) comes 200 ns after the request, and it reports both the
settling time before the handover (row vs_settle) and the worst deviation after it (handover_mv).
Pending key: ``review2_case4`` (the sequencer and the model assertion).
