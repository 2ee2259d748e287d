# Vs regulator: design decisions and measured figures

Cells: spice/vsdac.spice, spice/vsamp.spice, spice/vspass.spice, parent spice/vsreg.spice; benches
benches/vsdac.spice and benches/vsstep.spice.

## Structure
- vsdac: the bench's iref into a self-cascoded NMOS mirror (10 -> 5 uA), a PMOS diode of 8 units and
  (31/8 + code) PMOS units of iref/16 steered to vref or to vss by the code bits; R0 = 20.645 kOhm rppd, the
  same 2 um width as the bench's 60 kOhm reference, so the sheet cancels. 24 uA at code 27.
- vsamp: PMOS pair with split 23.6 kOhm source resistors (33 uS, +-0.3 V linear) into a folded cascode that
  integrates on 0.8 pF with a 12 kOhm zero; a degenerated NMOS common source into a PMOS diode that the pass
  mirrors 100:1; 0.15 pF from inn into the mirror node; a preset of the integrating node while en is low.
- vspass: 60/0.13 um pass in 5 um fingers, 200 Ohm dummy (rppd 20/14.52 um plus an 80 um switch), 50 pF of
  cap_cmim (four 91.3 um squares), gate pull-up while en is low.

## Decisions the architecture left open
- The DAC and the amplifier's bias and first stage run while en is low. A gated mirror bus of the DAC's size
  recharges in more than 100 ns from 10 uA, and units that leave saturation kick the bus by tens of mV; the
  amplifier's matched sinks would do the same. Standby while en is low: 64.5 uA (tt), 55.5 (ss), 75.5 (ff).
  vsdac's en pin is therefore unused; vsamp's en gates the output stage and the preset.
- The pass mirrors the output diode (current-mode output stage) so the output node is low-impedance at every
  load and never winds up against a rail; the integrator sits at X, where a preset can reach it.
- Settling from VDD is helped, not hindered, by the dummy: with the pass near its final current the decap
  discharges on the load's own RC (see vs-settle-windup.md for what failed first).

## Figures
DAC rows, 30 mismatch samples a corner, dummy load (`signoff sim` of bench vsdac, see Runs):

| corner | step_min_mv | lo_err_mv | hi_err_mv |
|---|---|---|---|
| tt | 11.80 .. 12.54 | -0.47 .. +6.31 | -4.55 .. +6.77 |
| ss | 10.68 .. 11.69 | +2.91 .. +9.65 | -8.12 .. +2.52 |
| ff | 11.79 .. 12.56 | +0.21 .. +7.47 | -2.49 .. +9.73 |

Limits: step_min_mv >= 1, errors within +-25 mV. Sigma of lo_err 1.7-1.9 mV, of hi_err 2.3-2.6 mV.

Settling, nominal (bench vsstep, six cases each):

| corner | settle_ns (worst case) | handover_mv |
|---|---|---|
| tt | 80.2 (code 0 from 0 V) | 1.1 |
| ss | 109.2 (code 0 from 0 V) | 27.1 |
| ff | 58.7 (code 31 from 0 V) | 24.7 |

Limit 200 ns. handover_mv has a one-LSB target (12.9 mV) that ss and ff miss: vs-handover-dummy.md.

Quiescent current from vdda, code 27, en high, current into vs taken out (scratch operating point): 83.4 uA
(100 uW) at tt, 73.1 uA at ss, 96.0 uA at ff, against the 0.15 mW budget. The split at tt: DAC 24.4 uA, stage 1
26.7 uA, bias and preset 11.4 uA, output stage 18.5 uA (1/108 of the pass current).

## Loop stability
Loop gain T = -v(vs)/v(inn) from an .ac run with the loop broken at vsamp's inn (1 MH to vs, 1 F to the AC
source), vsdac, vsamp and vspass at their operating point, 50 pF (four cap_cmim) on vs. Scratch deck, ngspice 45,
tt/ss/ff. Crossover frequency / phase margin:

| load | code | tt | ss | ff |
|---|---|---|---|---|
| dummy (ld high) | 0 | 3.7 MHz / 84 | 2.2 / 92 | 5.5 / 81 |
| dummy | 27 | 7.1 / 83 | 4.5 / 84 | 10.1 / 80 |
| dummy | 31 | 7.0 / 84 | 4.3 / 85 | 10.1 / 81 |
| 200 Ohm driver stand-in (ld low) | 0 | 3.7 / 84 | 2.1 / 93 | 5.6 / 79 |
| 200 Ohm | 27 | 7.1 / 83 | 4.0 / 86 | 10.8 / 77 |
| 200 Ohm | 31 | 7.0 / 84 | 3.4 / 88 | 10.8 / 78 |
| 800 Ohm calibration replica alone | 0 | 3.6 / 56 | 2.4 / 80 | 5.4 / 39 |
| 800 Ohm | 27 | 9.0 / 42 | 6.2 / 46 | 12.1 / 36 |
| 800 Ohm | 31 | 9.3 / 43 | 6.4 / 47 | 12.5 / 38 |
| ideal 60 uA sink | 0 | 3.8 / 10 | 2.5 / 28 | 5.6 / 0 |
| ideal 60 uA sink | 27, 31 | 4.0 / 10 | 2.6 / 26 | 5.7 / 4-5 |

The calibration replica is a resistive loop of about 4 x 200 Ohm (62 uA at code 0), and the sequencer keeps
reg_ld on through calibration, so the replica never loads the regulator alone; with the replica alone the loop
keeps 36 degrees or more. An ideal current sink is not a load the lane presents: with it the loop has two
integrators and the margin falls to 0-28 degrees. DC loop gain is lowest at code 0 (15 dB at ss with the dummy),
where the integrating node sits near the bottom of stage 1's range; that is most of the +3 to +7 mV systematic
error at code 0.

## Runs
- DAC rows and settling: `signoff sim /tmp/run_vs/dev_vs.toml vsdac --corner tt|ss|ff` and the same for
  vsstep, run from the project root, where dev_vs.toml is signoff/crislane.toml with the [library] cells cut to
  vsdac, vsamp and vspass (same benches, same rows); vsdac draws its 30 samples from the row's samples = 30.
  `signoff sim signoff/crislane.toml vsdac --corner tt`, with every cell listed, printed the same tt figures.
- Loop gain, quiescent current and the dummy's resistance: scratch decks of the three cells with the corner's
  models (mos_*, res_*, cap_* sections), not committed.
