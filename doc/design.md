# crislane design

crislane is one SLVS transmit lane at 2.5 Gb/s in IHP SG13G2 1.2 V CMOS. A 16-bit word arrives on a 156.25 MHz
clock and is serialised eighth-rate from eight 312.5 MHz phases. A segmented NMOS voltage-mode driver sends it as a
ground-referenced differential pair whose swing supply Vs (50 to 450 mV in 32 codes) comes from an on-chip
regulator. The driver's impedance is calibrated against a replica and an external reference resistor, with the
pull-down trimmed once and the pull-up trimmed at every Vs code. The SystemVerilog logic sequences the lane through
the low-power (LP) and high-speed (HS) states and runs the calibration.

The lane ports a published 1.8 V, 2 Gb/s design ("A 2-Gb/s SLVS Transmitter for MIPI D-PHY", title in translation)
to 1.2 V. What changed is the supply, a narrower swing range, a 6-bit pull-up and a 16-bit word.

## Blocks

Every analog block is a hand-written SPICE subcircuit under spice/. ser2to1 is RTL synthesised to the kit's standard
cells, and the lane simulates it as those cells.

| block | file | function |
|---|---|---|
| clkbuf | spice/clkbuf.spice | CMOS input buffer of one clock phase |
| ser2to1 | rtl/ser2to1.sv, spice/ser2to1.spice | 2:1 word-to-byte stage on CLK[7], divides CLK[7] by two into wclk |
| dff, aligner | spice/dff.spice, spice/aligner.spice | byte capture on CLK[3], bits 4-7 retimed on CLK[7] |
| pulsegen | spice/pulsegen.spice | one-UI pulse P_k = CLK[k] and not CLK[k+1] |
| mux8 | spice/mux8.spice | pulse-AND 8:1 mux, ratioed NMOS nodes restored to full swing |
| predrv | spice/predrv.spice | per-segment gating of the driver, bases switched with the data |
| slvs_drv | spice/slvs_drv.spice | one half of the segmented driver with its series rppd |
| vsdac, vsamp, vspass, vsreg | spice/vs*.spice | Vs regulator: current DAC, two-stage amplifier, pass PMOS with dummy load |
| calrep | spice/calrep.spice | 1/4-scale replica of the driver loop with the comparison dividers |
| calcmp | spice/calcmp.spice | StrongARM calibration comparator with a 7-bit offset trim |
| lpdrv | not built | full-swing LP driver on each pad, high-Z when off |
| lane | spice/lane.spice | the IP's top, every block above |
| lane_ctrl | rtl/lane_ctrl.sv and its modules | sequencer (seq), calibration (zcal), PRBS7, framing, byte alignment, registers |

The bench channel chan15 (benches/chan15.spice) is 15 cm of coupled 100 Ohm trace as an RLGC ladder with skin and
dielectric loss, 4.0 dB at 1.25 GHz, with 200 fF at each of its four ends. The far-end bench receiver is 100 Ohm
differential and is switched off in LP, as a D-PHY receiver is.

## Lane pins

vdd feeds the clock and digital path, and vdda the regulator, comparator and replica. Both are the same supply in
every bench.

| pin | direction | function |
|---|---|---|
| vdd, vdda, vss | supply | 1.2 V digital and analog supplies, ground |
| ck0..ck7 | in | clock phases, 312.5 MHz, phase k rising at k UI |
| rstn | in | raw reset, synchronised to CLK[7] inside ser2to1 |
| w0..w15 | in | word, launched on wclk, w0 first on the line |
| wclk | out | word clock, CLK[7] divided by two (156.25 MHz) |
| vsc0..vsc4 | in | Vs code |
| pu0..pu5, pd0..pd4 | in | pull-up and pull-down codes |
| hs_en | in | HS driver enable |
| lp_en, lp_p, lp_m | in | LP driver enable and the two LP levels |
| reg_en, reg_ld | in | regulator enable, dummy load enable |
| cal_en, cal_sel, cal_swap, cal_az, cal_half | in | replica on, pull-up select, input swap, auto-zero, half unit |
| cmp_ck, cmp_trim0..cmp_trim6 | in | comparator clock and offset trim |
| cmp_q | out | comparator decision |
| iref | in | reference current (10 uA at typical) |
| txp, txm | out | pads |
| calp, caln | analog | replica ends, with the 400 Ohm reference resistor between them outside the lane |

The reference current comes from 0.60 V across a 60 kOhm rppd of the DAC resistor's type, so Vs does not move with
the sheet resistance.

## Clocking

The lane is eighth-rate. UI is 400 ps and the phase period 3.2 ns, so CLK[k+4] is the inverse of CLK[k]. Pulse P_k is
one UI wide and opens mux input k for that UI.

- ser2to1 launches each byte on CLK[7] and divides CLK[7] into wclk. It takes the raw rstn and synchronises it to
  CLK[7] itself, because wclk must already run while the logic is still in reset.
- The aligner captures the byte on CLK[3], 4 UI after its launch. Bits 0-3 ride P5, P6, P7 and P0. Bits 4-7 are
  retimed on CLK[7] and ride P1-P4, so every bit has 2 UI of set-up and hold at the mux.
- The line order is LSB first, low byte first.
- Each of the eight phase buffers drives only two pulse generator inputs. The aligner and ser2to1 have buffers of
  their own on the ck3 and ck7 pins, so every phase carries the same load.

## Driver and Vs

In HS the loop is Vs, a 50 Ohm pull-up, the 100 Ohm far end, a 50 Ohm pull-down and ground. A high pad sits at 3/4
Vs and a low pad at 1/4 Vs, and the loop draws Vs/200 (0.25 mA at code 0, 2.25 mA at code 31).

- Vs = 50 + 12.903 x code mV. The 400 mV code is 27 (398.4 mV).
- The pull-up has 63 binary units of 4.55 um and a one-unit base, the pull-down 31 units of 2.6 um and a three-unit
  base. A series rppd of about 35 Ohm (0.5 um long) sits between the switches and the pad. The drawn half holds 99
  devices.
- The pull-up's overdrive is VDD - 3/4 Vs - VTH, so its resistance rises with Vs and it is retrimmed at every code.
  The pull-down sees the full VDD at a Vds of tens of mV, so it is trimmed once.
- vsreg is vsdac, vsamp and vspass. Its dummy load equals the 200 Ohm driver loop and is the only sink, because the
  pass PMOS cannot sink. The dummy is two sections (266.7 and 800 Ohm). The 800 Ohm section is off while cal_en is
  high, because the replica takes its place, so Vs carries the same load in calibration as in HS.
- Vs is decoupled by 50 pF of cap_cmim.

## Calibration

The calibration is asymmetric. The 5-bit pull-down is trimmed once at Vs code 12 (205 mV). The 6-bit pull-up is
trimmed at each of the 32 Vs codes into a 32 x 6 table. Codes change only outside HS, and the table and the
pull-down code are held through LP and ULPS, so a return to HS waits only for Vs.

The replica calrep is the driver loop at 1/4 scale: Vs, Rpu', Rs', calp, the 400 Ohm reference, caln, Rs', Rpd' and
ground. Each replica unit is four of the driver's units in series, and Rs' is four of the driver's rppd in series,
so the replica tracks the driver's width effects and corner spread. At balance calp sits at 3/4 Vs and caln at
1/4 Vs, as the pads do.

| comparison | cal_sel | inp | inn | balanced when |
|---|---|---|---|---|
| pull-down | 0 | caln | calp / 3 | Rs' + Rpd' = 200 Ohm, whatever the pull-up is |
| pull-up | 1 | caln + 2/3 (Vs - caln) | calp | Rpu' + Rs' = 200 Ohm, whatever the pull-down is |

With cal_swap low, v(inp) - v(inn) > 0 means the selected path's resistance is too high, so the SAR keeps the bit
under trial. cal_swap exchanges the comparator inputs. The unselected divider is switched out, and both comparator
inputs see the same source resistance with about 1 pF each, so they settle and take kickback alike.

The comparator calcmp is a StrongARM with PMOS inputs and an SR latch. It decides on the rising edge of cmp_ck and
holds q between decisions. q is 1 when v(inp) - v(inn) + offset + (trim - 64) x trim step > 0, with trim the
unsigned 7-bit code. The trim covers about +-8 mV in steps of about 0.125 mV. The input common mode reaches 0 to
0.42 V at ss, above the pull-up's 3/4 Vs at code 31. The input noise must stay at most 0.1 mV rms before the kT/C of
the 1 pF inputs is added, and a decision at 10 uV must take under 2 ns.

At each Vs code zcal does the following:

1. It waits for Vs, then auto-zeroes the comparator. cal_az shorts the inputs at the comparison's common mode and a
   7-bit trim SAR ends in a rounding decision, so the residual offset is at most half a trim step.
2. It runs the SAR, each step after the replica inputs have settled (their time constant is measured on the
   transistor replica at each corner).
3. It takes the final decision with cal_half high. The half-unit device puts the comparison at code + 1/2, so the
   stored code is the one nearest 200 Ohm in the replica and 50 Ohm in the driver.
4. The last two bits take the majority of three decisions. At Vs codes 0-7, where the pull-up comparison moves only
   about 0.17 mV per Ohm, the last trim bits, the last SAR bits and the rounding bit take the sign of a count of 8 to
   16 decisions instead.
5. A swapped pair of decisions at the result +-2 LSB checks the loop's sense. It is reported as status only, because
   near the rounding point noise decides it.

cal_err is set from explicit comparisons at the code rails (a target outside the range), never from a bit that did
not flip. Every wait has a time-out, so a reference resistor out of reach ends flagged, never hung.

A calibrated resistance must lie within 45 to 55 Ohm. Its error terms are budgeted as follows, 4.0 Ohm in all:

| term | budget |
|---|---|
| quantisation (half an LSB) | 1.5 Ohm |
| comparator offset after auto-zero | 0.5 Ohm |
| noise | 0.75 Ohm |
| replica against driver | 1 Ohm |
| dividers | 0.25 Ohm |

The pull-down, trimmed only at code 12, may drift by at most 2 Ohm from 50 Ohm over the other Vs codes, and every
needed code must stay at least 4 LSB from either rail.

In sign-off the calibration runs on the model. The real zcal finds the codes around the replica and comparator
models of the corner, with Vs taken from the regulator under the CAL load. The driver bench then puts those codes on
the transistor predriver and driver and measures both resistances at every Vs code. The calloop bench closes the
loop on the transistor replica and comparator with the real zcal at Vs codes 0, 12, 27 and 31 at every corner,
and its codes must lie within 1 LSB of the model's.

## Sequencer and HS entry

seq walks RESET, CAL, STOP (LP-11), HS-RQST (LP-01), BRIDGE (LP-00), HS-PREP, HS-ZERO, HS-SYNC, HS-DATA, HS-TRAIL
and back to STOP. ULPS is entered from STOP by an escape sequence and left by a wake-up back to STOP. Every wait
has a time-out that ends in a flagged STOP.

- reg_en and reg_ld rise at the HS request (LP-01), so Vs settles under LP-01 and LP-00. reg_ld stays on through CAL
  as the replica's companion load.
- hs_en rises and reg_ld falls on the same wclk edge at the start of HS-ZERO.
- From the request to that edge the sequencer waits at least 32 wclk periods (205 ns), longer than the 200 ns Vs
  settling limit, because no pin reports that Vs has settled.
- HS-ZERO lasts at least 24 wclk periods (154 ns), so Vs recovers from the channel's common-mode charge before the
  sync byte (0xB8, LSB first).
- The regulator is switched off in STOP unless Vs is held there for a fast return.

With the full wait, a return from LP costs at least 205 ns even with the codes held. The stretch figure of 150 ns
needs either Vs held near its target through STOP or an early end of the wait on a Vs-ready comparison. The model
asserts that hs_en never rises before Vs has settled in either case.

## Logic and model ports

lane_ctrl is clocked by TxWordClkHS (wclk). Its core-facing ports take the D-PHY PPI names, so a CSI-2 or DSI
controller can drive it.

| port | width | direction | function |
|---|---|---|---|
| TxWordClkHS | 1 | in | wclk, 156.25 MHz |
| rstn | 1 | in | asynchronous, synchronised inside |
| TxDataHS | 16 | in | payload word |
| TxRequestHS | 1 | in | HS request |
| TxReadyHS | 1 | out | payload word accepted |
| Stopstate | 1 | out | lane in STOP |
| TxUlpsEsc | 1 | in | ULPS request |
| reg_wr, reg_addr, reg_wdata, reg_rdata | 1, 6, 16, 16 | in, in, in, out | register access |
| word | 16 | out | to ser2to1 w[15:0] |
| vsc, pu, pd | 5, 6, 5 | out | Vs, pull-up and pull-down codes |
| hs_en, lp_en, lp_p, lp_m, reg_en, reg_ld | 1 each | out | mode controls |
| cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck | 1 each | out | calibration controls |
| cmp_trim | 7 | out | comparator trim |
| cmp_q | 1 | in | comparator decision |
| cal_done, cal_err, vs_timeout | 1 each | out | calibration status |

The model top lane_model wraps the real lane_ctrl with a real-number model of each analog block and the
assertions. It generates TxWordClkHS itself and has the same core-facing, register and status ports as lane_ctrl,
plus rx_bit and rx_clk (the model receiver's decision, one per UI) and the reals vs_mv and far_mv (Vs and the
far-end differential voltage). Its parameters come from block simulations made in the same bench run at the same
corner and are read from a plain text file, one `NAME INDEX VALUE` a line. A missing name stops the run.

| plusarg | meaning |
|---|---|
| +params=FILE | the parameter file |
| +rref_ohm=R | reference resistor, 400 by default |
| +vs_stuck=1 | a regulator that never settles |
| +cmp_extra_mv=X | an offset in series with the comparator input |
| +seed=N | comparator and divider noise |

## Block ports

Supplies are last.

| subcircuit | ports |
|---|---|
| calcmp | inp inn ck trim0..trim6 q vdda vss |
| calrep | vs pu0..pu5 pd0..pd4 half en sel swap az calp caln inp inn vdda vss |
| vsreg | iref code0..code4 en ld cal vs vdda vss |
| predrv | d en_pu0..en_pu5 en_pd0..en_pd4 hs gpu0..gpu6 gpd0..gpd5 vdd vss |
| slvs_drv | gpu0..gpu6 gpd0..gpd5 vs pad vss |

On calrep, en low turns the replica and dividers off, so it draws nothing from Vs, and half high adds the half-unit
device to both paths. On vsreg, cal is the lane pin cal_en.

## Verification cost

The whole sign-off run must stay under 10,000 CPU-seconds over every bench and corner, so that CI finishes within
120 minutes on a 2-core machine. Each bench states its `minutes`, CI prints the CPU of every bench, and faults aim
at short benches because a fault reruns its row at every corner. The transistor lane deck is the largest item. It
took 1,467 to 1,502 CPU-s a corner for 220 UI in the last release and is to come under 700 CPU-s, because the model
comparison runs a transistor lane deck of its own. drvtable took 891 CPU-s at tt on a shared machine
(`signoff sim signoff/crislane.toml drvtable --corner tt`), the channel bench 18 CPU-s and drvsize under a second.

## Budgets

Figures of the last release, all from the schematic with estimated wire loads, at tt, ss and ff. The driver codes
came from a DC search of the real driver at code 27, not from the calibration loop.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| far-end bit errors, PRBS7 at 2.5 Gb/s (153 bits) | 0 | 0 | 0 | 0 |
| far-end eye height at code 27 | >= 160 mVppd | 271.8 | 252.9 | 280.3 |
| far-end eye width | >= 0.65 UI | 0.935 | 0.92 | 0.94 |
| CLK[3] capture to first bit at the pad | <= 4.0 ns | 1.42 | 1.66 | 1.27 |
| energy per bit, regulator and clock buffers included | <= 7.5 pJ/bit | 2.30 | | |
| lane power, vdd and vdda | | 5.74 mW | 5.43 mW | 6.07 mW |
| Vs mean and peak-to-peak in the lane, code 27 | | 406 / 13 mV | 383 / 24 mV | 417 / 27 mV |
| Vs DAC smallest step, 30 mismatch samples | >= 1 mV | 11.8 to 12.5 | 10.7 to 11.7 | 11.8 to 12.6 |
| Vs at code 0 less 50 mV, 30 samples | +-25 mV | -0.5 to +6.3 | +2.9 to +9.7 | +0.2 to +7.5 |
| Vs at code 31 less 450 mV, 30 samples | +-25 mV | -4.6 to +6.8 | -8.1 to +2.5 | -2.5 to +9.7 |
| HS request to Vs within 1 LSB | <= 200 ns | 80.2 | 109.2 | 58.7 |
| Vs deviation after the handover to the driver load | <= 12.9 mV | 1.1 | 27.1 (unmet) | 24.7 (unmet) |
| clock phase skew and duty error | <= 10 ps, 2 % | 0.67, 0.11 | 0.54, 0.09 | 0.54, 0.03 |
| pulse width error | <= 15 ps | 1.17 | 2.52 | 0.69 |
| aligner flop clock-to-output | <= 150 ps | 93.2 | 130.9 | 68.1 |
| pull-up and pull-down code margin from the rails | >= 4 LSB | 9, 14 | 6, 9 | 6, 10 |
| pull-down trimmed at code 12, worst error over codes 0..31 | <= 2 Ohm | 0.29 | 0.37 | 0.47 |
| devices in one driver half | <= 150 | 99 | | |
| channel loss at 1.25 GHz | 3.8 to 4.2 dB | 4.005 | | |
| ladder pulse against the inverse FFT of S21 | <= 5 % | 0.51 | | |
| CPU of one lane run (220 UI) | | 1502 s | 1477 s | 1467 s |

The calibrated pull-up and pull-down (45 to 55 Ohm at every Vs code and corner), reset to HS ready (at most 20 us,
estimated at about 17 us from 32 codes of about 380 ns each plus the counted decisions at codes 0-7) and the model's
agreement with the transistors were not built in that release. signoff/pending lists them.
