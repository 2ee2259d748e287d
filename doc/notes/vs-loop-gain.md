# Vs regulator: 15 dB of loop gain at code 0

## Seen

The loop gain bench (benches/vsgain.spice, nine cases: codes 0, 27 and 31 under the HS, dummy and CAL loads)
on the first amplifier, the vsamp of commit c14547d, with the sectioned dummy of this round (schematic):

| corner | worst DC gain | case |
|---|---|---|
| tt | 25.1 dB | code 0 |
| ss | 15.4 dB | code 0, dummy |
| ff | 25.3 dB | code 0 |

Codes 27 and 31 read 31.7-45.5 dB. The target is 30 dB at every code and corner, so that Vs in CAL is Vs in HS
and the handover error is not a static offset. Runs: `git show c14547d:spice/vsamp.spice > spice/vsamp.spice`,
then `signoff sim signoff/crislane.toml vsgain --corner tt|ss|ff`.

## Cause

At code 0 the pass carries 0.28 mA and the output diode 2.8 uA. Stage 2 (2/0.5 um on 6 kOhm) needs only
0.28 V on its gate for that, so the integrating node X sat at 0.284 V at ss while the fold node under it sat at
0.208 V. The stage-1 cascode had 76 mV across it and was in triode, and stage 1 gave 19 dB instead of about
35 dB. The same low current made stage 2 weak: X to Vs was -3.8 dB. (Scratch operating point and 10 Hz .ac of
the loop at code 0, ss, deck not kept.)

## Fix

- A fixed 5 uA (a 10/1 um PMOS from the bias line pb, switched off while en is low) is fed into the output
  node, so stage 2 carries the diode current plus 5 uA. X rises at code 0 and the cascode saturates, and stage 2
  runs at 6-8 uA instead of 1.4-2.8 uA at the lowest code.
- The stage-2 degeneration falls from 6 kOhm to 1 kOhm, which keeps X at code 31 low enough for the PMOS mirror
  above it and raises the crossover at the high codes.

Sweep of the two values (scratch copies of the vsgain deck with the values as subcircuit parameters, ss and ff,
not kept):

| degeneration | extra current | ss worst gain | ff worst gain | ff worst phase margin |
|---|---|---|---|---|
| 3 kOhm | 10 uA | 35.0 dB | 48.5 dB | 48 deg |
| 3 kOhm | 5 uA | 37.1 dB | 48.5 dB | 53 deg |
| 2 kOhm | 5 uA | 38.7 dB | 50.2 dB | 51 deg |
| 1 kOhm | 5 uA | 38.9 dB | 52.3 dB | 49 deg |

We kept 1 kOhm and 5 uA because the higher crossover at code 31 (6.6 to 8.0 MHz at ss) takes 0.5 mV off the
handover at ss. The phase margin is lowest at code 0, ff, where the pole of the output diode at 7-8 uA sits
closest to the crossover.

Once the wire loads were in (15 fF on the pass gate, 5 fF on the output node), the phase margin at code 0, ff
fell to 45 degrees and the settle from VDD at code 0 stretched to 70.5 ns. The integrating capacitor went from
0.8 to 1.0 pF and its zero resistor from 12 to 15 kOhm (zero at 10.6 MHz), which brought the margin back to
56 degrees. 18 kOhm alone gave 48 degrees and 24 kOhm 42, because the crossover rose with it (vsgain and vsstep
at ff on scratch edits of vsamp).

Result (`signoff sim signoff/crislane.toml vsgain --corner tt|ss|ff`, schematic): worst gain 48.6, 38.9 and
51.8 dB, worst phase margin 73, 82 and 56 degrees at tt, ss and ff.
