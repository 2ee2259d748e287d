# slvs_drv: the pull-up ran out of range at 1.14 V and -40 C

## Failure
With ss devices at 1.14 V and -40 C and wcs passives (crossing ss_cold in doc/notes/crossed-corners.md), no
pull-up code reached 50 Ohm at Vs codes 29 to 31 (code 63: 50.55, 51.93 and 53.53 Ohm). drvtable and calrep
stopped there, and zcal would have set cal_err. The specification asks for 45 to 55 Ohm after calibration at every
Vs code over 1.2 V +-5 % and -40 to 105 C, so the range must cover this crossing as well as the locked corners.

## Cause
Two effects meet at ss_cold. At Vs code 31 the pull-up's source sits near 0.43 V, so a cold slow device at 1.14 V
is left with little overdrive, and its resistance is 6.5 times that at Vs code 0. The series rppd is also at its
highest there, because the wcs sheet and the heads' negative temperature coefficient add at -40 C (the locked ss
corner pairs wcs with 105 C, where they cancel, doc/notes/drv-rppd-heads.md). Rs is 37.9 Ohm and leaves 12.1 Ohm
to the transistors.

We ran one pull-up unit at the 50 Ohm bias of every Vs code (drain at Vs, source at 3/4 Vs + I Rs, gate at VDD,
I = Vs/200, with the driver's own rppd) and divided I by the unit's current. This gives the number of 4.55 um
units the pull-up needs, including the base:

| corner | Rs | units at Vs code 0 | units at Vs code 31 | code 31 against ff at code 0 |
|---|---|---|---|---|
| tt | 35.1 Ohm | 9.8 | 30.0 | 4.1 |
| ss | 36.8 Ohm | 14.9 | 58.2 | 7.9 |
| ff | 33.3 Ohm | 7.4 | 17.6 | 2.4 |
| ss_cold | 37.9 Ohm | 13.0 | 84.6 | 11.5 |
| ff_hot | 32.2 Ohm | 10.1 | 25.2 | 3.4 |
| ss_bcs | 32.2 Ohm | 11.0 | 41.9 | 5.7 |
| ff_wcs | 37.9 Ohm | 10.1 | 24.6 | 3.3 |
| tt_wcs | 37.3 Ohm | 11.6 | 35.8 | 4.9 |
| tt_bcs | 32.8 Ohm | 8.5 | 25.8 | 3.5 |

The pull-up must span 11.5x, from ff at Vs code 0 to ss_cold at Vs code 31, where the locked corners alone need
7.9x. With 4.55 um units and a one-unit base, ss_cold needs 84.6 units against the 64 on offer. The unit runs agree
with the full code search within one code (drvtable at ss_cold before the change: 85.6 units at Vs code 31, tt: the
same 9.8 at Vs code 0).

## Choice
Three limits meet at the ends of the span. The locked ff corner at Vs code 0 must keep its needed code at 4 or
more (pu_code_margin), ss_cold at Vs code 31 must stay at code 63 or less, and half an LSB at ff must stay within
the 1.5 Ohm quantisation budget of doc/design.md. With units k times wider and a base of b new units, the ff code
is 7.4 / k - b, the ss_cold code 84.6 / k - b, and half an LSB about 16.7 Ohm / (2 x 7.4 / k). We compared these
candidates on the unit runs (codes are the continuous needed values):

| candidate | ff, Vs code 0 | ss, Vs code 31 | ss_cold, Vs code 31 | half LSB at ff |
|---|---|---|---|---|
| 4.55 um units, one-unit base (before) | 6.4 | 57.2 | 83.6 | 1.13 Ohm |
| 6 um units, one-unit base | 4.5 | 40.8 | 58.6 | 1.51 Ohm |
| 6 um units, half-unit base | 5.0 | 41.3 | 59.1 | 1.51 Ohm |
| Rs 32 Ohm (rppd 6.2 um wide), 5.05 um units, half-unit base | 5.2 | 40.7 | 57.1 | 1.70 Ohm |
| Rs 30 Ohm (rppd 6.7 um wide), 4.55 um units, half-unit base | 5.2 | 39.2 | 54.2 | 1.91 Ohm |

A smaller Rs gives the transistors more of the 50 Ohm at ss_cold and narrows the span, but it raises half an LSB
at ff above the budget, moves the pull-down codes and changes the replica's Rs' as well. Wider pull-up units alone
hold all three limits. A one-unit base would leave the ff code at 4.5, on the rounding point between codes 4 and
5, and half a unit moves it to 5.0. This is the smallest change. Rs, the pull-down and the replica's Rs' stay, and
only the pull-up's units, their replica stacks and their predriver segments move.

## Attempt 1 (the fix): 6 um pull-up units and a half-unit base
- slvs_drv: pull-up units 6 um (from 4.55 um), the base one 3 um device. Rs and the pull-down are unchanged, and
  the block still holds 99 devices.
- calrep: every pull-up stack is four 6 um devices in series, the base four 3 um devices, the half unit eight 6 um
  devices, so the replica stays a quarter of the driver at every bias.
- predrv: the gate load of a pull-up segment grows by about 27 % (bit 5 from 251 to 320 fF). The pull-up
  segments' NAND2 and inverter were resized by the predriver's own rule (fan-out 2.8 with the small-segment factor),
  and the dp chain now runs at fan-out 1.98 into 138 fF of NAND2 inputs. The base segment is unchanged, because a
  3 um gate plus its wire is the same 15.4 fF load as before.
- The gate spine and the x bus of the wider pull-up array got larger wire-load estimates (50 um and 230 um).

drvtable (`signoff sim signoff/crislane.toml drvtable --corner C` at tt, ss and ff, and `signoff sim
benches/crossed.toml drvtable --corner C -j 1 --samples 0` at the crossings), schematic:

| corner | needed pull-up codes | pu margin | pull-down code | pd margin | worst pull-up error | half LSB | pd drift |
|---|---|---|---|---|---|---|---|
| tt | 7 to 21 | 7 | 14 | 14 | 0.823 Ohm | 1.146 Ohm | 0.288 Ohm |
| ss | 11 to 41 | 11 | 22 | 9 | 0.496 Ohm | 0.619 Ohm | 0.367 Ohm |
| ff | 5 to 12 | 5 | 10 | 10 | 1.355 Ohm | 1.495 Ohm | 0.467 Ohm |
| ss_cold | 9 to 59 | 4 | 19 | 12 | 0.515 Ohm | 0.621 Ohm | 0.236 Ohm |
| ff_hot | 7 to 18 | 7 | 14 | 14 | 0.976 Ohm | 1.165 Ohm | 0.676 Ohm |
| ss_bcs | 8 to 30 | 8 | 16 | 15 | 0.940 Ohm | 1.172 Ohm | 0.429 Ohm |
| ff_wcs | 7 to 17 | 7 | 14 | 14 | 0.669 Ohm | 0.794 Ohm | 0.424 Ohm |
| tt_wcs | 8 to 25 | 8 | 17 | 14 | 0.676 Ohm | 0.732 Ohm | 0.217 Ohm |
| tt_bcs | 6 to 18 | 6 | 12 | 12 | 1.110 Ohm | 1.563 Ohm | 0.603 Ohm |

Every corner now has a code at every Vs code, and pu_code_margin and pd_code_margin hold at every corner, crossings
included. The pull-down figures are those of the release, because its devices did not move. Half an LSB reaches
1.563 Ohm at tt_bcs (Vs code 1), 0.06 Ohm over the quantisation budget at a crossing. The locked corners stay
within it (1.495 Ohm at ff).

calrep (`signoff sim signoff/crislane.toml calrep --corner C` and the crossed configuration as above), schematic:

| corner | rep_code_err_lsb | rep_err_ohm | rep_tau_ns |
|---|---|---|---|
| tt | 0 | 0.066 | 3.21 |
| ss | 0 | 0.099 | 4.07 |
| ff | 0 | 0.083 | 2.51 |
| ss_cold | 0 | 0.061 | 3.99 |
| ff_hot | 0 | 0.065 | 2.68 |
| ss_bcs | 0 | 0.091 | 2.85 |
| ff_wcs | 1 | 0.051 | 3.67 |
| tt_wcs | 1 | 0.039 | 3.83 |
| tt_bcs | 0 | 0.091 | 2.64 |

The replica finds the driver's own code in every case but two, ff_wcs and tt_wcs at Vs code 31, where the
driver's resistance crosses 50 Ohm within 0.05 code of the rounding point between two codes (17.47 and 25.45)
and the replica takes the other code, 0.04 Ohm from 50 Ohm. The input time constant is the release's within
0.05 ns at tt, ss and ff (3.23, 4.06 and 2.54 ns before), although each pull-up stack now loads its gate with
about 34 fF instead of 26 fF.

driver (`signoff sim signoff/crislane.toml driver --corner C`, the real zcal on the model with the new block
figures, codes on the transistor predrivers and driver halves at all 32 Vs codes), schematic:

| corner | pullup | pulldown | pullup_offset | pullup_noise |
|---|---|---|---|---|
| tt | 49.06 to 50.80 Ohm | 50.63 to 51.06 Ohm | 48.81 to 50.93 Ohm | 49.70 to 51.96 Ohm |
| ss | 49.51 to 50.76 Ohm | 50.01 to 50.37 Ohm | 49.28 to 50.76 Ohm | 49.08 to 50.76 Ohm |
| ff | 48.48 to 51.54 Ohm | 49.54 to 49.89 Ohm | 48.73 to 51.87 Ohm | 50.12 to 50.93 Ohm |

The pull-up spreads a little more at ff (48.99 to 50.95 Ohm before), as the larger LSB there predicts, and stays
well inside 45 to 55 Ohm.

lane (`signoff sim signoff/crislane.toml lane --corner C`, 127 bits of PRBS7 at 2.5 Gb/s from HS start, codes from
the model's calibration), schematic:

| corner | bit errors | eye height | eye width | CLK[3] to pad | energy | power |
|---|---|---|---|---|---|---|
| tt | 0 | 269.7 mVppd | 0.94 UI | 1.427 ns | 2.32 pJ/bit | 5.81 mW |
| ss | 0 | 264.8 mVppd | 0.925 UI | 1.666 ns | 2.28 pJ/bit | 5.70 mW |
| ff | 0 | 274.4 mVppd | 0.945 UI | 1.269 ns | 2.51 pJ/bit | 6.28 mW |

The HS-start deck gave 270.7 mVppd and 0.94 UI at tt before the change, so the resized predriver keeps the edges.
Every lane row holds at the three corners (lane_vs_err 2.4, 2.2 and 6.1 mV).

## Runs
- Unit runs: a scratch DC deck of one pull-up unit and one rppd at the 50 Ohm bias of each Vs code, with
  `signoff sim` at all nine corners, from a scratch configuration that is not kept.
- drvtable and calrep at tt, ss, ff and the six crossings, driver and lane at tt, ss and ff, each with its
  own `--out` folder and one ngspice process at a time.
- CPU a run (user plus system): drvtable 25 to 50 s, calrep 69 to 169 s, driver 157 to 204 s, lane 762, 703 and 701 s at tt, ss and ff.
