# crislane datasheet

crislane is one 2.5 Gb/s SLVS transmit lane in the style of MIPI D-PHY, in IHP SG13G2 1.2 V CMOS, for the display
and camera ports of a mobile processor. A 16-bit word from the core is serialised eighth-rate and sent by a
segmented NMOS voltage-mode driver as a ground-referenced differential pair. The swing supply Vs is set by a 5-bit
code from 50 to 450 mV. The driver calibrates its own impedance to 50 Ohm against one external 400 Ohm resistor,
and it keeps its codes through the low-power states, so a return to HS waits only for Vs. Two full-swing LP drivers
share the pads for the D-PHY low-power states.

## Features

- 2.5 Gb/s per lane, 16-bit word on a 156.25 MHz word clock, eight 312.5 MHz clock phases from the host's PLL
- Vs from 50 to 450 mV in 32 codes (12.9 mV steps), regulated on chip, for a differential swing of Vs peak to peak
  into the 100 Ohm far end at DC
- Pull-up trimmed at every Vs code (6 bits, a 32 x 6 table), pull-down trimmed once (5 bits), both to 50 Ohm
- Calibration with a StrongARM comparator on a quarter-scale replica, offset trimmed by auto-zero before every Vs
  code, 17.61 us at reset
- LP-11, LP-01, LP-00 and ULPS with full-swing LP drivers, HS entry and trail as D-PHY orders them
- PRBS7 payload and checker for bring-up, D-PHY PPI names on the core side

## Pins

The lane's own pins are its pads, supplies and reference. The core drives the lane through the logic's PPI-style
ports. The pins between the logic and the analog lane are listed in doc/design.md.

| pin | direction | function |
|---|---|---|
| vdd, vdda, vss | supply | 1.2 V digital and analog supplies, ground |
| ck0..ck7 | in | clock phases, 312.5 MHz, phase k rising at k x 400 ps |
| iref | in | reference current, 10 uA at typical (0.60 V across a 60 kOhm rppd) |
| txp, txm | out | lane pads, each with its pad and ESD (200 fF assumed) |
| calp, caln | analog | the 400 Ohm (1 %) calibration resistor goes between them, off chip |
| TxWordClkHS | out | word clock, CLK[7] / 2, 156.25 MHz |
| rstn | in | asynchronous reset, synchronised inside |
| TxDataHS[15:0] | in | payload word, bit 0 first on the line |
| TxRequestHS | in | HS request |
| TxReadyHS | out | payload word accepted |
| Stopstate | out | lane in STOP (LP-11) |
| TxUlpsEsc | in | ULPS request |
| reg_wr, reg_addr[5:0], reg_wdata[15:0], reg_rdata[15:0] | in, in, in, out | register access on TxWordClkHS |
| cal_done, cal_err, vs_timeout | out | calibration status |

## Registers

The register bus is synchronous to TxWordClkHS. Every count is clamped at write to its floor, so a read returns the
value in use.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0x00 | CTRL | 0 recalibrate (reads 0), 1 PRBS payload, 2 KEEP_VS, 3 KEEP_LOAD, 4 swap check, 5 trim sense inverted | 0x001C | RW |
| 0x01 | VS_CODE | 4:0 Vs code, applied outside HS | 27 | RW |
| 0x02 | STATUS | 0 cal_done, 1 cal_err, 2 vs_timeout, 3 sense_err, 4 trim at a rail, 5 watchdog, 6 calibrating, 7 Vs held, 11:8 state, 12 first rail error on the pull-down | - | RO |
| 0x03 | PD_CODE | 4:0 pull-down code, 12:8 Vs code of the first rail error | 16 | RO |
| 0x04 | ERRORS | 7:0 swap-check disagreements, 15:8 Vs time-outs (saturating) | 0 | RO |
| 0x08 | VS_WAIT | 7:0 wclk, full Vs wait (32 to 255) | 32 | RW |
| 0x09 | LP_WAIT | 7:0 wclk, wait with Vs held (LPX + LP00 to 255, read as in use) | 16 | RW |
| 0x0A | VS_STEP | 7:0 wclk, Vs code step to the first pull-up comparison | 24 | RW |
| 0x0B | SETTLE | 3:0 wclk, replica settling wait (floor 1) | 2 | RW |
| 0x0C | COUNT_LOW | 4:0 comparisons a decision at Vs codes 0 to 7 (8 to 16) | 8 | RW |
| 0x0D | VS_CHECK | 5:0 margin in trim steps, 11:8 tries (1 to 14) | 0x0810 | RW |
| 0x0E | HS_LEN | 7:0 HS-zero words (24 to 255), 15:8 trail words (12 to 15) | 0x0C18 | RW |
| 0x0F | LP_LEN | 3:0 LPX (8 to 15), 7:4 LP00 (8 to 14) | 0x0088 | RW |
| 0x10 | WAKE | 15:0 ULPS exit mark in units of 64 wclk | 2442 | RW |
| 0x11 | WATCHDOG | 7:0 calibration limit in units of 256 wclk (0 disables) | 64 | RW |
| 0x12 | SWAP_LSB | 3:0 swap-check distance in LSB (floor 2) | 4 | RW |
| 0x20 to 0x3F | TABLE | 5:0 pull-up code of Vs code (address - 0x20) | 32 | RO |

## Modes and timing

After reset the lane calibrates and then waits in STOP (LP-11). A request takes it through the D-PHY start of
transmission, and the fall of TxRequestHS ends the burst with the trail. Every wait is a count of word clocks.

| state | line | length (reset values) |
|---|---|---|
| calibration | LP-11 | 2752 wclk, 17.61 us (reset to TxReadyHS 18.0 us with a request held) |
| STOP | LP-11 | until a request |
| HS request | LP-01 | at least LPX (8 wclk, 51 ns) |
| bridge and HS prepare | LP-00 | LP00 (8 wclk, 51 ns) |
| request to HS-zero, Vs from off | LP-01, LP-00 | VS_WAIT, 32 wclk (205 ns) |
| request to HS-zero, Vs held | LP-01, LP-00 | LP_WAIT, 16 wclk (102 ns) |
| HS-zero | HS-0 | 24 words (154 ns) |
| sync | 0xB8 | one word |
| payload | HS | while TxRequestHS |
| trail | inverse of the last bit | 12 words (68 ns at the line) |
| ULPS | LP-00 | while TxUlpsEsc, left through a Mark-1 of WAKE x 64 wclk |

The bounds keep every programmable value inside the D-PHY transmitter's intervals at the far end (bench
modechange, rows mode_tlpx to mode_ths_exit, doc/logic.md). The HS path lags the LP lines by about 9 ns through the
serialiser and predrivers, so the trail at the line (about 68 ns for 12 words) is about 9 ns shorter than its
count of words. STOP after a burst lasts at least 18 wclk, which gives THS-EXIT of 103-107 ns.

The regulator is enabled at the request, so Vs settles under LP-01 and LP-00. With KEEP_VS and KEEP_LOAD (the
default) the regulator and its dummy load stay on in STOP after a burst, at about 2 mA, and the next request at the
same Vs code waits only LP_WAIT. Clearing KEEP_LOAD saves that current, and every request then waits VS_WAIT.

## Electrical characteristics

Figures are the least (min), typical (typ, at tt) and greatest (max) over the sign-off corners: tt (1.20 V, 25 C),
ss (1.14 V, 105 C, slow passives) and ff (1.26 V, -40 C, fast passives). They come from the clean-clone run of
`.ci/run` named in README.md, which runs `signoff run` on signoff/crislane.toml and signoff/slvs_drv.toml. The
kind says how each figure was made. "Extracted (capacitance)" means the drawn driver's extraction, capacitance only, with the
other blocks' schematics, "schematic" the transistor schematics, and "model" the real-number model around the real logic, built
from block simulations at the same corner. The columns are filled by `make tables` (doc/tables.py) from the runs'
spec/values.csv.

| figure (rows) | limit | min | typ | max | kind |
|---|---|---|---|---|---|
| far-end bit errors, 127 bits of PRBS7 at 2.5 Gb/s (prbs_errors) | 0 | 0 | 0 | 0 | extracted (capacitance) |
| far-end eye height at Vs code 27, mVppd (eye_height) | >= 160 | 256.0 | 268.3 | 272.1 | extracted (capacitance) |
| far-end eye width, UI (eye_width) | >= 0.65 | 0.91 | 0.93 | 0.94 | extracted (capacitance) |
| CLK[3] capture to first bit at the pad, ns (latency) | <= 4.0 | 1.301 | 1.468 | 1.726 | extracted (capacitance) |
| energy per bit at Vs code 27, regulator and clock buffers included, pJ (energy) | <= 7.5 | 2.009 | 2.009 | 2.009 | extracted (capacitance), tt |
| mean Vs less its target while data flows, mV (lane_vs_err) | <= 12.9 | 3.564 | 4.198 | 6.676 | extracted (capacitance) |
| pull-up after calibration, 32 Vs codes, Ohm (pullup) | 45 .. 55 | 47.99 | 48.23 .. 50.05 | 50.69 | extracted (capacitance), model codes |
| pull-down after calibration, 32 Vs codes, Ohm (pulldown) | 45 .. 55 | 48.90 | 48.90 .. 49.23 | 49.90 | extracted (capacitance), model codes |
| pull-up with 10 mismatch samples, Vs codes 0 and 31, Ohm (calrep_mismatch) | 45 .. 55 | 48.40 | 48.40 .. 50.35 | 50.35 | extracted (capacitance), tt |
| best codes' distance from 50 Ohm, drawn driver alone, Ohm (trim_reach) | <= 3 | 0.494 | 0.872 | 1.354 | extracted (capacitance) |
| drawn driver's wiring against a quarter of the replica's, pull-up / pull-down, Ohm (rep_wire_pu, rep_wire_pd) | <= 0.3 | 0.001 / 0 | 0.001 / 0 | 0.001 / 0 | Magic resistance extraction |
| series rppd current density, mA/um (rppd_density) | <= 1.2 | 0.391 | 0.393 | 0.394 | extracted (capacitance) |
| Vs DAC smallest step, 30 samples, mV (vs_monotonic) | >= 1 | 11.81 | 11.84 .. 12.79 | 12.85 | schematic |
| Vs at code 0 less 50 mV, 30 samples, mV (vs_low) | +-25 | -2.183 | -2.183 .. +4.206 | 5.135 | schematic |
| Vs at code 31 less 450 mV, 30 samples, mV (vs_high) | +-25 | -6.490 | -3.524 .. +7.636 | 10.46 | schematic |
| HS request to Vs within one LSB, ns (vs_settle) | <= 200 | 72.13 | 84.63 | 97.49 | schematic |
| LP-00 to HS: Vs back within one LSB of its HS-0 value, codes 0, 27, 31, ns (vs_handover_recovery) | <= 50 | 7.079 | 7.079 | 20.70 | extracted (capacitance) |
| Vs under the sync byte and PRBS7 against its HS-0 value, codes 0, 27, 31, LP-00 start, mV (hsentry_vs_err) | <= 12.9 | 5.659 | 6.527 | 8.546 | extracted (capacitance) |
| Vs under 0101 against its HS-0 value, codes 0, 27, 31, mV (hsentry_vs_toggle) | <= 12.9 | 4.220 | 4.220 | 6.100 | extracted (capacitance) |
| reset to HS ready, us (reset_ready) | <= 20 | 17.96 | 17.96 | 18.00 | model |
| LP to HS return with stored codes, ns (lp_return) | <= 150 | 108.8 | 108.8 | 108.8 | model |
| model against transistors on the eye, % (model_match) | <= 20 | 0.22 | 1.400 | 5.610 | model and extracted (capacitance) |
| LP output impedance, Ohm (lp_zout) | >= 110 | 387.8 | 443.5 | 506.8 | schematic |
| LP 10-90 % edges at the pad and the open far end, ns (lp_edge_min, lp_edge_max) | 15 .. 25 | 16.29 / 19.31 | 18.83 / 21.58 | 21.65 / 23.79 | schematic |
| LP high level below VDD / LP low level, no load, mV (lp_voh, lp_vol) | <= 50 | 0.00192 / 5.54e-05 | 0.00872 / 7.59e-05 | 0.034 / 0.000385 | schematic |
| disabled LP driver: pad leakage, nA / capacitance, fF (lp_off_leak, lp_off_cap) | <= 500 / <= 50 | 0.562 / 39.21 | 1.328 / 39.65 | 5.896 / 40.14 | schematic |
| LP 15-85 % edge into 0 / 5 / 20 / 70 pF, slower of rise and fall, ns (lp_tx_edge_0pf, lp_tx_edge_5pf, lp_tx_edge_20pf, lp_tx_edge_70pf) | <= 25 | 0.528 / 3.870 / 14.14 / 48.26 | 0.635 / 4.363 / 15.91 / 54.16 | 0.761 / 4.999 / 18.17 / 61.40 | schematic, bench lpdrv; 70 pF not met |
| LP fastest slew over 50 mV into 0 / 5 / 20 / 70 pF, mV/ns (lp_tx_slew_0pf, lp_tx_slew_5pf, lp_tx_slew_20pf, lp_tx_slew_70pf) | <= 500 / 300 / 250 / 150 | 1398.4 / 311.1 / 89.01 / 26.08 | 1930.7 / 385.0 / 107.6 / 31.50 | 2550.9 / 461.6 / 130.0 / 38.02 | schematic, bench lpdrv; 0 and 5 pF not met |
| LP least slew over 400-930 mV, 0 to 70 pF, mV/ns (lp_tx_slew_min) | >= 30 | 11.59 | 13.60 | 15.41 | schematic, bench lpdrv; not met |
| far-end LP high, V / LP low, mV, through the mode changes (mode_lp_high, mode_lp_low) | >= 1.1 / <= 50 | 1.136 / 3.409 | 1.197 / 6.280 | 1.258 / 11.46 | extracted (capacitance) |
| far-end LP edges through the mode changes, ns (mode_lp_edge_min, mode_lp_edge_max) | 15 .. 25 | 15.73 / 18.28 | 18.14 / 20.62 | 20.83 / 23.50 | extracted (capacitance) |
| wrong-way move of the far-end differential at a mode change, mV (mode_wrong_way) | <= 25 | 1.824 | 2.974 | 3.848 | extracted (capacitance) |
| request to Vs within one LSB, ns / Vs error at hs_en, mV, Vs held (mode_vs_settle, mode_vs_at_hs) | <= 200 / <= 12.9 | 109.4 / 0.0309 | 109.4 / 0.146 | 121.7 / 0.403 | extracted (capacitance) |
| Vs under the burst against its trail value, Vs held, mV (mode_vs_under_data) | <= 12.9 | 5.953 | 7.628 | 10.54 | extracted (capacitance) |
| D-PHY TLPX / THS-EXIT at the far end, ns (mode_tlpx, mode_ths_exit) | >= 50 / >= 100 | 51.17 / 103.3 | 51.18 / 105.5 | 51.18 / 107.3 | extracted (capacitance) |
| D-PHY THS-PREPARE, LP00 at its floor / ceiling, ns (mode_ths_prepare_min, mode_ths_prepare_max) | >= 41.6 / <= 87.4 | 44.01 / 82.42 | 44.53 / 82.95 | 45.01 / 83.45 | extracted (capacitance) |
| D-PHY THS-PREPARE + THS-ZERO, ns (mode_ths_prepare_zero) | >= 149 | 209.9 | 210.3 | 210.7 | extracted (capacitance) |
| D-PHY THS-TRAIL at the floor / TEOT at the ceiling of TRAIL_LEN, ns (mode_ths_trail, mode_teot) | >= 61.6 / <= 109.8 | 67.96 / 101.3 | 68.04 / 103.5 | 68.07 / 106.0 | extracted (capacitance) |
| routed logic: setup slack at slow / hold slack at fast, ns (flow_setup, flow_hold) | >= 0 | 0.0253 / 0.0716 | 0.0253 / 0.0716 | 0.0253 / 0.0716 | routed logic |
| routed logic: DRC markers, main deck without density (flow_drc) | 0 | 0 | 0 | 0 | routed logic |
| channel loss at 1.25 GHz, dB (channel_loss) | 3.8 .. 4.2 | 4.005 | 4.005 | 4.005 | bench channel |
| devices in one driver half (driver_devices) | <= 150 | 99 | 99 | 99 | netlist |

The drawn driver half takes 2022 um2 and carries 463 fF of wiring capacitance (signoff's figures from
`signoff run signoff/slvs_drv.toml`). Every figure below comes from the lane bench of the clean-clone CI run of
commit d7d70f8 (`.ci/run`, two cores, extracted (capacitance) driver), PRBS7 at Vs code 27 in HS. The lane draws
5.02 mW from vdd and vdda at tt, 4.70 mW at ss and 5.53 mW at ff, and the parts sum to the energy row.

| bench lane, PRBS7 at Vs code 27 | tt | ss | ff |
|---|---|---|---|
| energy per bit, pJ | 2.009 | 1.878 | 2.211 |
| regulator and driver loop (vdda), pJ | 1.107 | 0.995 | 1.222 |
| predrivers, pJ | 0.452 | 0.502 | 0.447 |
| serial path (ser2to1, aligner, pulse generators, mux), pJ | 0.294 | 0.245 | 0.364 |
| clock buffers, pJ | 0.156 | 0.137 | 0.178 |
| pad differential 20-80 % edges, ps | 51.2 .. 54.1 | 78.1 .. 86.0 | 46.7 .. 49.9 |
| pad zero crossings against the UI grid, peak to peak, ps | 8.5 | 14.4 | 7.1 |

At the handover from LP-00 the driver charges the channel's common mode from 0 V, so Vs dips by up to 52 mV (code
31) and returns within one LSB of its HS-0 value in 7.1, 12.4 and 20.7 ns at tt, ss and ff (bench hsentry of the
same run, row vs_handover_recovery), long before the end of HS-ZERO. Under the sync byte and PRBS7 it stays within
6.5, 5.7 and 8.5 mV of that value at tt, ss and ff, and under 0101 within 4.2, 6.0 and 6.1 mV, the worst of Vs codes
0, 27 and 31 (rows hsentry_vs_err and hsentry_vs_toggle), so a clock lane that sends 0101 at any of these codes keeps
Vs within three quarters of an LSB. At the six crossed corners of supply, temperature and passives the worst is 11.2
mV (ss, 1.14 V, -40 C, wcs, 0101 at code 31; doc/notes/crossed-corners.md). The predrivers turn each driver segment
on slowly and off faster, and the both-off gap this leaves takes back the charge that each transition draws into
the pads and the channel (doc/notes/vs-under-data-codes.md). On a return with Vs held, bench modechange reads Vs
within 7.6, 6.0 and 10.5 mV of its trail value under the burst (row mode_vs_under_data).

## Calibration

The calibration is asymmetric, because the two halves of the driver see different bias. The pull-down's gate sits
at the full VDD and its drain at tens of mV, so its resistance hardly moves with Vs: trimmed once at Vs code 12, it
stays within 0.3 Ohm of 50 Ohm over all 32 Vs codes at tt and within 0.5 Ohm at ff (bench drvtable, row pd_drift).
The pull-up's overdrive is VDD - 3/4 Vs - VTH with body effect. At tt its code runs from 7 at the 50 mV code to
21 at 450 mV, and over the corners it spans 5 (ff, 50 mV) to 41 (ss, 450 mV), so the logic trims it at every Vs
code into a 32 x 6 table. The logic calibrates at reset and on a recalibrate write (CTRL bit 0) and holds the
codes until the next one. It does not track supply or temperature. Codes found at 1.2 V and 25 C and held at
1.14 V and -40 C put the pull-up above 55 Ohm at the highest Vs codes, so the lane must be recalibrated after its
supply or temperature has moved.

Each Vs code starts with the comparator's auto-zero. The trim SAR ends in a rounding decision, which leaves at most
half a trim step (about 0.06 mV) of offset. Then the pull-up SAR runs on the replica, ending with the half-unit
decision, so the stored code is the one nearest 50 Ohm and never a code that only brackets it. At the low Vs codes,
where the pull-up comparison moves only 0.17 mV per Ohm, the last decisions take the sign of a count of 8 to 16
comparisons. The calibrated resistance lies within 48.0 to 50.7 Ohm over the corners, against the 45 to 55 Ohm
limit (rows pullup and pulldown above), and within 48.3 to 50.4 Ohm over 10 mismatch samples at tt.

The replica carries the drawn driver's wiring scaled by four (0.84 Ohm on the pull-up and 0.95 Ohm on the
pull-down in the driver's scale, bench drvwire, from Magic's resistance extraction). The benches simulate the drawn
driver with its extracted capacitance only, so the calibrated resistances they print lie that much below the
driver's own with its wiring.

## Error rate

The transistor runs compare 127 PRBS7 bits at each corner (bench lane), so they show an open eye and no error but
prove no error rate. The bathtub in README.md is an estimate from the model's far-end waveform at tt with 2 mV rms
noise and 3 ps rms jitter assumed. The model and the transistors agree on eye height within 1.40, 5.61 and 0.22 %
at tt, ss and ff (row model_match, CI run of commit d7d70f8). Bench lane makes that comparison over the same 127 bits, with the model at the codes of the
transistor deck.

## Differences from the published transmitter

The lane ports "A 2-Gb/s SLVS Transmitter for MIPI D-PHY" (title in translation), a 1.8 V design in 0.18 um CMOS,
to SG13G2 at 1.2 V.

| item | published | crislane | why |
|---|---|---|---|
| supply | 1.8 V | 1.2 V | the process's core devices |
| rate | 2 Gb/s, eight 250 MHz phases | 2.5 Gb/s, eight 312.5 MHz phases | the faster process; the same eighth-rate pulse-AND mux |
| word | eight bits into the aligner | 16-bit word, a 2:1 stage in kit cells, then the aligner | the logic runs at 156.25 MHz, a comfortable rate for the kit's cells |
| swing range | 50 to 650 mV | 50 to 450 mV | the pull-up's overdrive VDD - 3/4 Vs - VTH vanishes near 650 mV at 1.2 V |
| pull-up segments | 15 of 19 units by a 4-bit thermometer decoder | 6-bit binary (63 units and a half-unit base) | the pull-up's width spans 11.5 times over corners, supply and temperature at 1.2 V |
| pull-down | 15 of 19 units, 4 bits | 5-bit binary with a series rppd | the rppd flattens the resistance against Vds, so one trim holds |
| calibration | a code per Vs code, within +-5 % in simulation (section 3) | on-chip SAR against a replica and a 400 Ohm resistor, auto-zeroed comparator | the codes are found on the part, at its process and at the supply and temperature of the calibration |
| regulator | amplifier and PMOS pass, NMOS load enable | two-stage amplifier, PMOS pass, sectioned rppd dummy | the dummy draws the driver loop's DC current, so at the handover Vs dips only while the driver charges the channel's common mode |
| driver layout | units interleaved to spread current | units in bit-reversed turn-on order | the same aim, drawn in Magic |

## Verification

Every figure above is a simulation of the block at the corner named. The logic has a self-checking bench around
the model, a reset test that fails on any unknown output, and three planted faults that the sign-off must catch
(two circuits, one logic), with a fourth in the driver's layout. The routed logic meets setup and hold at the kit's
slow and fast Liberty corners with a 5 % derate, because the comparator's answer enters one flop
(doc/notes/flow-cmp-q-depth.md). signoff/pending lists every item not built or not met, each with its reason and
best figure.
