# Vs regulator: design decisions and measured figures

Cells: spice/vsdac.spice, spice/vsamp.spice, spice/vspass.spice, parent spice/vsreg.spice. Benches vsdac,
vsstep (with benches/vsstep.py), vsgain and hsentry; benches/vsreg_char.py characterises the regulator for the
model.

## Structure
- vsdac: the bench's iref into a self-cascoded NMOS mirror (10 -> 5 uA), a PMOS diode of 8 units and
  (31/8 + code) PMOS units of iref/16 steered to vref or to vss by the code bits. R0 = 20.645 kOhm rppd, the
  same 2 um width as the bench's 60 kOhm reference, so the sheet cancels. 24 uA at code 27.
- vsamp: PMOS pair with split 23.6 kOhm source resistors (33 uS, +-0.3 V linear) into a folded cascode that
  integrates on 1.0 pF with an 18.5 kOhm zero. A 1 kOhm degenerated NMOS common source carries the output diode's
  current plus a fixed 5 uA, and the pass mirrors the diode 100:1. 0.3 pF from inn into the mirror node, and a
  preset of the integrating node while en is low.
- vspass: 60/0.13 um pass in 5 um fingers, 62.5 pF of cap_cmim (five 91.3 um squares), gate pull-up while en is
  low, and the dummy in two sections of short rppd, each ending in a short rsil chain whose temperature
  coefficient cancels the rppd heads' (doc/notes/vs-handover-crossed.md): A, about 266.7 Ohm, on with ld, and B,
  about 800 Ohm, on with ld while cal is low. With ld high the dummy is 200 Ohm. In CAL the replica (about 800 Ohm) replaces B, so Vs carries
  200 Ohm in CAL as in HS.

## Pins of vsreg

| pin | lane net | use |
|---|---|---|
| iref | iref | reference current into the pin, 10 uA at typical |
| code0..code4 | vsc0..vsc4 | Vs = 50 mV + 12.903 mV x code |
| en | reg_en | regulator on |
| ld | reg_ld | dummy on (200 Ohm) |
| cal | cal_en | dummy section B off while the replica loads Vs |
| vs | vs | the driver loop's supply |
| vdda, vss | vdda, vss | supplies |

## Decisions the architecture left open
- The DAC and the amplifier's bias and first stage run while en is low. A gated mirror bus of the DAC's size
  recharges in more than 100 ns from 10 uA, and units that leave saturation kick the bus by tens of mV. The
  amplifier's matched sinks would do the same. vsdac's en pin is therefore unused, and vsamp's en gates the
  output stage, its extra 5 uA and the preset.
- The pass mirrors the output diode (current-mode output stage), so the output node is low-impedance at every
  load and never winds up against a rail. The integrator sits at X, where a preset can reach it.
- Settling from VDD is helped by the dummy: with the pass near its final current the decap discharges on the
  load's own RC (vs-settle-windup.md).
- The extra 5 uA in the output stage keeps the stage-1 cascode saturated at code 0 and the loop gain above
  30 dB (vs-loop-gain.md). It moves the pass current at code 0 by nothing, because it bypasses the diode.
- The dummy cannot follow the calibrated loop exactly without the codes. Short rppd hold it within +-5 % over the
  corners (vs-handover-dummy.md).

## Figures
DAC rows, 30 mismatch samples a corner, dummy load (`signoff sim signoff/crislane.toml vsdac --corner tt|ss|ff`,
schematic):

| corner | step_min_mv | lo_err_mv | hi_err_mv |
|---|---|---|---|
| tt | 11.84 .. 12.79 | -2.18 .. +4.20 | -3.53 .. +7.63 |
| ss | 11.81 .. 12.68 | -2.06 .. +4.10 | -6.56 .. +3.91 |
| ff | 11.82 .. 12.85 | -1.61 .. +5.14 | -1.59 .. +10.47 |

Sigma of lo_err 1.6-1.7 mV, of hi_err 2.3-2.7 mV. The systematic error at code 0 fell from +3 to +7 mV to about
+2 mV with the higher loop gain.

Settling and handover, nominal (bench vsstep, six cases each), and loop gain (bench vsgain, worst of nine cases),
each `signoff sim signoff/crislane.toml BENCH --corner tt|ss|ff` (schematic):

| corner | settle_ns | handover_mv | gain_db | pm_deg |
|---|---|---|---|---|
| tt | 84.6 | 3.21 | 48.6 | 74 |
| ss | 97.6 | 11.56 | 38.9 | 87 |
| ff | 72.1 | 8.40 | 51.8 | 55 |

These are the figures with the rsil-trimmed dummy, 62.5 pF and the 0.3 pF / 18.5 kOhm compensation
(doc/notes/vs-handover-crossed.md). The DAC table above was run before that change, which leaves the DAC alone.

Limits: settle 200 ns, handover 12.9 mV, gain at least 30 dB. vsstep's transient takes at most 0.5 ns a step
(18-25 CPU-s a corner). The earlier deck forced 0.05 ns through its print step and took about 590 CPU-s at ss, for
figures within 0.03 ns and 0.02 mV of these (a scratch copy with the old step, ss).

Quiescent current from vdda, code 27, en high, the current into vs taken out (scratch operating point): 89.8 uA
(108 uW) at tt, 80.8 uA at ss, 101.5 uA (128 uW) at ff, against the 0.15 mW budget. Standby with en low: 64.6,
55.7 and 75.9 uA.

## Loop stability
Bench vsgain breaks the loop at vsamp's inn (1 MH to vs, 1 F to the AC source) and reads T = -v(vs)/v(inn). Every
load in the table is 200 Ohm, as the sequencer never leaves the regulator on with less. Crossover frequency and
phase margin (`signoff sim signoff/crislane.toml vsgain --corner tt|ss|ff`, schematic):

| load | code | tt | ss | ff |
|---|---|---|---|---|
| 200 Ohm driver stand-in (ld low) | 0 | 11.9 MHz / 73 | 5.8 / 84 | 20.0 / 56 |
| 200 Ohm | 27 | 14.8 / 86 | 7.6 / 92 | 23.4 / 76 |
| 200 Ohm | 31 | 15.1 / 87 | 7.5 / 94 | 23.9 / 77 |
| dummy (ld high) | 0 | 11.9 / 73 | 6.1 / 82 | 19.7 / 59 |
| dummy | 27 | 14.8 / 86 | 7.9 / 91 | 23.2 / 78 |
| dummy | 31 | 15.1 / 87 | 7.9 / 93 | 23.7 / 79 |
| dummy A and an 800 Ohm replica (ld, cal high) | 0 | 11.9 / 73 | 6.0 / 83 | 19.8 / 58 |

DC gain at the same cases: 48.6-49.3 dB at tt, 38.9-42.4 dB at ss, 51.8-52.5 dB at ff, lowest at code 0. The
phase margin is lowest at code 0, where the output diode carries the least current and its pole sits nearest the
crossover.

## Entry into HS with the real driver
Bench hsentry: the regulator at code 27, both predrivers and driver halves with the codes of the DC search (pull-down
trimmed at code 12), the 15 cm channel from LP-00 and the 100 Ohm receiver. hs_en rises, reg_ld falls and the
LP-00 pull-downs let go on one edge. The driver charges the channel's common mode from 0 V to Vs/2, which the
decoupling supplies at first. (`signoff sim signoff/crislane.toml hsentry --corner tt|ss|ff`, schematic.)

| corner | codes pu, pd | dip | back within 1 LSB | vs_err_mv at the first sync bit | CPU |
|---|---|---|---|---|---|
| tt | 23, 14 | 54.3 mV | 23 ns | 0.007 | 130 s |
| ss | 42, 22 | 50.0 mV | 11 ns | 0.052 | 108 s |
| ff | 14, 10 | 56.9 mV | 24 ns | 0.0002 | 112 s |

The first sync bit is taken 24 wclk periods (153.6 ns) after hs_en, the sequencer's HS-ZERO. The final Vs is
the value 200 ns after that.

## Figures for the model
benches/vsreg_char.py gives the model Vs at every code under the HS load (ld low, 200 Ohm) and the CAL load (ld
and cal high, 800 Ohm), and the worst settling time from 0 V over codes 0, 27 and 31 under the dummy. Run as a
command bench on its own (`python3 benches/vsreg_char.py` under `signoff sim`, schematic):

| corner | Vs at code 27, HS / CAL | worst HS - CAL over the codes | settle_ns | CPU |
|---|---|---|---|---|
| tt | 400.46 / 400.45 mV | 0.005 mV | 75.6 | 30 s |
| ss | 397.29 / 397.39 mV | 0.11 mV | 89.7 | 34 s |
| ff | 402.81 / 402.77 mV | 0.04 mV | 58.6 | 27 s |
