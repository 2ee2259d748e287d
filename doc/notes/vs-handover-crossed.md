# Vs handover at the crossed corners

## Seen

With the dummy and loop of vs-handover-dummy.md, the handover met the row at tt, ss and ff (4.0, 9.6 and 9.4 mV)
but missed it at three crossings with bcs passives: 17.94 mV at ff_hot, 18.74 mV at ss_bcs and 13.12 mV at tt_bcs
(crossed-corners.md). The limit is 12.9 mV.

## Cause

The dummy is set by the rppd sheet and the calibrated driver loop is not. We read the dummy's resistance with ld
high at every corner from a scratch operating point of vspass alone (Vs held at 450 mV, pass off). handover_mv
is from the runs of crossed-corners.md and vs-handover-dummy.md (schematic).

| corner | dummy | error | handover_mv | mV per % |
|---|---|---|---|---|
| tt | 199.0 Ohm | -0.5 % | 4.0 | |
| ss | 209.7 Ohm | +4.9 % | 9.6 | 2.0 |
| ff | 189.0 Ohm | -5.5 % | 9.4 | 1.7 |
| ss_cold | 214.8 Ohm | +7.4 % | 11.15 | 1.5 |
| ff_hot | 183.6 Ohm | -8.2 % | 17.94 | 2.2 |
| ss_bcs | 183.9 Ohm | -8.1 % | 18.74 | 2.3 |
| ff_wcs | 214.2 Ohm | +7.1 % | 10.36 | 1.5 |
| tt_wcs | 211.7 Ohm | +5.9 % | 9.66 | 1.6 |
| tt_bcs | 186.3 Ohm | -6.9 % | 13.12 | 1.9 |

Two things add up at ff_hot and ss_bcs:

- The rppd heads carry none of the sheet's spread but have a temperature coefficient of -950 ppm/K, against
  +170 ppm/K in the body. At the kit's least length the heads are a third of each resistor, so the dummy is about
  2.5 % lower at 105 C than at -40 C. With bcs it sits 8 % below 200 Ohm hot.
- The loop is slowest hot at 1.14 V, and bcs caps (cmim 10 % low) shorten the 10 ns RC of Vs on its load. Vs follows that RC for
  about 10 ns before the loop turns, so the error costs 2.2-2.3 mV per percent there against 1.5 mV cold.

At ss_bcs, code 31, Vs rises from the handover to 18.3 mV after 10 ns and decays with about 15 ns (vsstep.dat of
the crossed run at ss_bcs). At tt it dips 3.8 mV within 0.5 ns of the edge, then shows a 1.3 mV bump from the
dummy error (`signoff sim signoff/crislane.toml vsstep --corner tt`). The dip is the edge, where both loads are
on for a moment.

Each sheet corner reaches both temperature ends, so no temperature coefficient helps both bcs hot and wcs hot. The
floor is the sheet's own spread, about +-6.5 % for a mix of short rppd and rsil whose temperature coefficient is
zero, so the loop must also take about a quarter off the error per percent.

## Attempt 1: more decoupling

The decoupling went from four to eight cap_cmim squares (100 pF), nothing else changed. Runs: `signoff sim` of
vsstep at ss_bcs and ff_hot and of vsgain at ff, on a configuration holding the crossings of benches/crossed.toml,
with scratch edits of vspass (schematic).

| corner | handover_mv | settle_ns | worst phase margin |
|---|---|---|---|
| ss_bcs | 16.05 | 188.0 | |
| ff_hot | 15.17 | 141.4 | |
| ff | | | 48 deg |

Not met. The larger capacitor slows the loop as much as the load's RC, so the error falls by only 14 %, and the
settle from VDD nearly reaches its 200 ns limit.

## Attempt 2: loop gain at the handover

With the dummy and 50 pF unchanged, we raised the amplifier's gain at the handover's frequencies. Runs as in
attempt 1, with scratch edits of vsamp (and of vspass for the last line):

| change | ss_bcs handover_mv | ff worst phase margin |
|---|---|---|
| zero resistor 15 to 22 kOhm | 17.38 | 50 deg |
| and stage-2 NMOS 2/0.5 to 4/0.5 um | 16.59 | 38 deg |
| zero resistor 22 kOhm, inn-to-mirror capacitor 0.15 to 0.3 pF | 16.20 | 47 deg |
| zero resistor 22 kOhm, 75 pF | 15.79 | 51 deg |

Not met. The crossover moves by a factor of 3 to 4 from ss to ff, so every step that speeds the hot 1.14 V corners
takes phase margin off ff at code 0 long before ss_bcs reaches 12.9 mV. The wider stage-2 device also lowered the
DC gain at ss_bcs to 31 dB.

## Attempt 3: a dummy with no temperature coefficient, centred, and a faster loop

- Each dummy section ends in a short rsil chain (5 x 7.9/2 um for A, 4 x 2/2 um for B), 5.7 % of the section.
  rsil's +3100 ppm/K cancels the rppd heads, and the rppd widths were raised so the section keeps its value.
- The dummy sits 0.35 % above 200 Ohm at typical (200.7 Ohm), because a heavy dummy, always with bcs caps, costs
  more per percent than a light one.
- 0.3 pF from inn into the stage-1 mirror (was 0.15 pF), the integrator's zero at 18.5 kOhm (was 15 kOhm) and a
  fifth cap_cmim square (62.5 pF).

Dummy resistance, the same scratch operating point as above:

| corner | tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|---|
| dummy (Ohm) | 200.7 | 214.9 | 188.2 | 214.3 | 187.7 | 187.9 | 213.7 | 213.8 | 187.6 |
| error | +0.35 % | +7.4 % | -5.9 % | +7.1 % | -6.2 % | -6.0 % | +6.9 % | +6.9 % | -6.2 % |

Runs: `signoff sim signoff/crislane.toml vsstep|vsgain --corner tt|ss|ff` and
`signoff sim benches/crossed.toml vsstep --corner CROSSING -j 1 --samples 0 --out build/crossed/vsstep-CROSSING`
for the six crossings, with the committed cells (schematic). vsgain at the crossings ran on the scratch
configuration of attempt 1.

| corner | handover_mv before | handover_mv | settle_ns | gain_db | worst phase margin |
|---|---|---|---|---|---|
| tt | 4.0 | 3.21 | 84.6 | 48.6 | 74 deg |
| ss | 9.6 | 11.56 | 97.6 | 38.9 | 87 deg |
| ff | 9.4 | 8.40 | 72.1 | 51.8 | 55 deg |
| ss_cold | 11.15 | 9.04 | 83.1 | 48.2 | 75 deg |
| ff_hot | 17.94 | 11.20 | 76.2 | 23.0 | 79 deg |
| ss_bcs | 18.74 | 11.76 | 64.9 | 37.7 | 77 deg |
| ff_wcs | 10.36 | 7.97 | 113.0 | 50.7 | 61 deg |
| tt_wcs | 9.66 | 8.87 | 105.6 | 48.3 | 76 deg |
| tt_bcs | 13.12 | 9.81 | 66.0 | 48.3 | 67 deg |

The row is met at every corner and crossing, with 1.1 mV to spare at ss_bcs and 1.3 mV at ss. The two are alike
on purpose, since the sheet's spread is what is left and the centring splits it between them.

The zero resistor trades the handover against the phase margin at ff, code 0 (scratch edits of vsamp, vsstep at
ss_bcs and vsgain at ff):

| zero resistor | ss_bcs handover_mv | ff worst phase margin |
|---|---|---|
| 15 kOhm | 12.25 | 57 deg |
| 18.5 kOhm | 11.69 | 55 deg |
| 22 kOhm | 11.21 | 50 deg |

These ran before the dummy's widths were rounded to the values in the schematic, which give 11.76 mV with
18.5 kOhm.

With four cap_cmim squares instead of five, the committed cells give 12.42 mV at ss_bcs and 12.30 mV at ss, settle
in 110.4 ns at ss and keep 53 degrees at ff (vsstep at ss_bcs, ss and ff_wcs, vsgain at ff, scratch edit of
vspass).

The DAC rows at tt with three mismatch samples (`signoff sim signoff/crislane.toml vsdac --corner tt --samples 3`)
read step_min_mv 12.67-12.72, lo_err_mv 0.70-3.02 and hi_err_mv -1.35 to +5.73.

With the real driver and channel (`signoff sim signoff/crislane.toml hsentry --corner tt`, schematic) Vs dips
46.1 mV at hs_en, is back within one LSB after 6.9 ns and is 0.036 mV from its final value at the first sync bit
(54.3 mV, 23 ns and 0.007 mV before).

## Left open

The DC loop gain at ff_hot, code 0, is 23 dB, and the cells before attempt 3 gave 22.9 dB there. No row holds the
loop gain at a crossing. It is the fault of vs-loop-gain.md again: fast devices at 105 C need so little gate drive
in stage 2 that X sits at 0.296 V over a fold node at 0.223 V, and the stage-1 cascode has 73 mV across it (scratch
operating point of vsreg at codes 0 and 31, ff_hot). Vs reads 58.7 mV against 49.7 mV of vref. A 1/0.5 um stage-2
device lifts the gain to 33 dB, but its lower transconductance at code 31 gives 12.82 mV at ss_bcs and 13.77 mV at
ss (vsgain at ff_hot, ff and ss_bcs, vsstep at ss_bcs and ss, scratch edit of vsamp), so we kept 2/0.5 um.
