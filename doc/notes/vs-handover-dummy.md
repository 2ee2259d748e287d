# Vs handover: the dummy against the calibrated driver loop

The vsstep bench prints handover_mv, the worst deviation of Vs from its final value once reg_ld has fallen and
the driver load has come on. The project row vs_handover holds it to one LSB (12.9 mV) at every corner. The
bench's driver load is a 200 Ohm resistor, which is what the calibrated loop (50 + 100 + 50 Ohm) is at every
corner.

## Attempt 1: one long rppd

The dummy was one rppd of 20/14.52 um with an 80 um switch, 200 Ohm at typical.

| corner | handover_mv | dummy at 450 mV |
|---|---|---|
| tt | 1.1 | 199.9 Ohm |
| ss | 27.1 | 224.4 Ohm (+12 %) |
| ff | 24.7 | 178.5 Ohm (-11 %) |

Runs: the vsstep bench of commit c14547d (`signoff sim signoff/crislane.toml vsstep --corner tt|ss|ff` in a
checkout of that commit, schematic). The dummy's resistance came from a scratch operating point of vspass alone.

The sheet moves a long rppd by +12 % at ss (wcs, 105 C) and -11 % at ff, while the calibrated loop stays
at 200 Ohm. The regulator sees a load step of about 12 %, 0.25 mA at code 31. The loop then crossed over at
3-11 MHz, so Vs followed the RC of the new load for a few tens of ns before the loop pulled it back.

## Attempt 2: a dummy of short rppd, in sections

The dummy became two sections in parallel, each a chain of 16 rppd at the kit's least length (0.5 um) with its
switch at the ground end: 266 Ohm on with ld, and 796 Ohm on with ld while cal is low (design review D1). At
0.5 um the contact heads, whose temperature coefficient is negative, take up part of the sheet's spread. Scratch
operating points of single rppd (0.1 V across) and of the finished dummy (vs at 0.45 V):

| corner | 2/0.5 um | 2/20 um | dummy, ld high |
|---|---|---|---|
| tt | 99.7 Ohm | 2619 Ohm | 199.0 Ohm |
| ss | +5.0 % | +11.5 % | 209.7 Ohm (+5.4 %) |
| ff | -4.9 % | -10.6 % | 189.0 Ohm (-5.0 %) |

rsil moves further (+40 % at ss, -30 % at ff) and the switches' NMOS the same way as rppd, so no kit resistor
cancels the sheet here. The switches are wide (160 um for A, 48 um for B) to keep their share, and with it their
+30 % at ss, near 1.5 % of each section.

The typical value sits 0.5 % below 200 Ohm. The same share of dummy error costs more at ss, where the loop is
slowest, and centring makes ss and ff alike. With the output stage of attempt 3 and its first compensation
(0.8 pF, 12 kOhm), a dummy of 200.1 Ohm at typical gave 11.0 mV at ss and 8.8 mV at ff, 1 % low gave 9.1 and
10.4 mV, and 0.5 % low 9.9 and 9.7 mV (vsstep at ss and ff on scratch edits of vspass).

The first cut of the sections drove B's switch from a minimum-size NOR gate. B then turned off 0.3 ns after A,
while the bench's driver load was already on (scratch transient of vsstep at 5 ps resolution, not kept), and
handover_mv at tt read 5.5 mV with the amplifier of attempt 3. The gate is now 2-8 um wide, B follows A within
about 30 ps, and tt reads 4.0 mV. That 4.0 mV is the edge itself: the bench's switch closes mid-edge while the
dummy's switches are still partly on, and the dummy's bottom nodes charge back to Vs from the decoupling once
their switches open.

With the first amplifier (commit c14547d) and this dummy, the row is met with little to spare. Runs:
`git show c14547d:spice/vsamp.spice > spice/vsamp.spice`, then `signoff sim signoff/crislane.toml vsstep
--corner tt|ss|ff` (schematic).

| corner | handover_mv | settle_ns |
|---|---|---|
| tt | 4.0 | 81.5 |
| ss | 12.1 | 107.4 |
| ff | 12.2 | 59.2 |

## Attempt 3: loop gain

The amplifier's output stage now carries a fixed 5 uA beside the output diode, its degeneration is 1 kOhm
instead of 6 kOhm, and the integrator is 1.0 pF with a 15 kOhm zero (vs-loop-gain.md). DC loop gain rose from
15-25 dB to 39-52 dB at the worst code, and the crossover at code 31 from 3.4-10.8 MHz to 7.5-24 MHz. Runs:
`signoff sim signoff/crislane.toml vsstep --corner tt|ss|ff` with the committed cells (schematic).

| corner | handover_mv | settle_ns |
|---|---|---|
| tt | 4.0 | 75.6 |
| ss | 9.6 | 90.2 |
| ff | 9.4 | 58.6 |

The row is met at every corner with 3.3 mV to spare. What is left at ss and ff is the dummy's spread against
the calibrated loop, so further margin has to come from the dummy. A dummy that follows the calibrated codes
(segments of the driver's own type, switched by the pull-up and pull-down codes) would remove it, but it needs
the code pins on vsreg.

## In the lane

The bench hsentry puts the real driver and the channel behind the regulator at code 27. There the handover is
hidden under the channel's common-mode charge: Vs dips 50-56 mV about 2 ns after hs_en and is back within one
LSB 12-28 ns later, long before the first sync bit (vs-regulator.md).
