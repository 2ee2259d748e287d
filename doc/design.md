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
| vsdac, vsamp, vspass, vsreg | spice/vs*.spice | Vs regulator: current DAC, two-stage amplifier, pass PMOS with a dummy load in two sections |
| calrep | spice/calrep.spice | 1/4-scale replica of the driver loop with half units and the comparison dividers |
| calcmp | spice/calcmp.spice | PMOS integrating pair into a StrongARM latch, 7-bit current trim, SR latch |
| lpdrv | spice/lpdrv.spice | full-swing LP driver on each pad with a series rppd, high-Z when off |
| lane | spice/lane.spice | the IP's top, every block above |
| lane_ctrl | rtl/lane_ctrl.sv and its modules | sequencer (seq), calibration (zcal), PRBS7, framing, registers (doc/logic.md) |
| lane_model | model/*.sv | real-number model of every analog block around the real lane_ctrl |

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
- The pull-up has 63 binary units of 6 um and a half-unit base (3 um), the pull-down 31 units of 2.6 um and a
  three-unit base. A series rppd of about 35 Ohm (0.5 um long) sits between the switches and the pad. One half
  holds 99 devices.
- The pull-up's range is set by two corners outside the locked three. Slow devices at 1.14 V and -40 C with wcs
  passives need the most width (code 59 at Vs code 31), fast devices at 1.26 V and -40 C with bcs passives the
  least (code 5 at Vs code 0), a span of 11.5x (doc/notes/drv-pullup-range.md).
- The pull-up's overdrive is VDD - 3/4 Vs - VTH, so its resistance rises with Vs and it is retrimmed at every code.
  The pull-down sees the full VDD at a Vds of tens of mV, so it is trimmed once.
- Every switch is at L = 0.13 um, in triode, for the least gate charge per Siemens. The series rppd's length is
  the kit's least, and the 1/4-scale replica keeps that length at a quarter of the width, because the heads'
  temperature coefficient is what holds Rs within +-5 % over the corners.
- vsreg is vsdac, vsamp and vspass. Its dummy load equals the 200 Ohm driver loop and is the only sink, because the
  pass PMOS cannot sink. The dummy is two sections (266.7 and 800 Ohm). The 800 Ohm section is off while cal_en is
  high, because the replica takes its place, so Vs carries the same load in calibration as in HS. Both sections
  are chains of rppd at the kit's least length, which keep the dummy within +-5 % of 200 Ohm over the corners
  (doc/notes/vs-handover-dummy.md).
- vsamp's output stage carries a fixed 5 uA beside its output diode, which keeps the loop gain above 30 dB at
  code 0 (doc/notes/vs-loop-gain.md).
- Vs is decoupled by 62.5 pF of cap_cmim.
- predrv gates each segment with the data: gpu[k] = d and en_pu[k] and hs, gpd[k] = not d and en_pd[k] and hs,
  and the bases (gpu6, gpd5) switch with d and hs alone. The static enables are combined with hs by small gates
  off the timing path, so every segment is a NAND2 of the data and its enable into an inverter. The NAND2 drives
  the inverter at a fan-out of 2.8 (a lower one for the small segments, whose fixed parasitics weigh more), so the
  13 segments switch within about 10 ps of each other. A phase splitter of four inverters (dp) against an inverter,
  an always-on transmission gate and two inverters (dn) gives both rails the data at the same time.
- Each segment's inverter turns its segment on with a weak PMOS and off with an NMOS about three times faster, so
  a segment lets go before the other rail's takes over. The both-off gap this leaves on every edge takes back the
  charge that the pads and the channel draw from Vs at each transition. The balance moves with the Vs code (the
  pull-up's threshold rides on its source, near 0.9 Vs) and with the corner, and the regulator answers a step in
  its load by 0.07 mV per fC of charge a transition at ff but 0.165 at ss. The turn-off NMOS is therefore set
  where Vs moves least over codes 0, 27 and 31, the sync byte, PRBS7 and 0101 at every corner and crossing
  (doc/notes/vs-under-data-codes.md).

## Driver layout

One driver half is drawn by layout/slvs_drv.tcl, a Magic script that places the kit's own NMOS and rppd generators
and wires them. `make layout` writes build/layout/slvs_drv.gds and then adds EXTBlock over the rppd, which Magic's
GDS leaves out (layout/extblock.py). `make layout-plot` draws doc/plots/slvs_drv_layout.png from that GDS.

From top to bottom the block holds:
- vs rail A, then pull-up row A (slots 0..31, gate contacts below),
- a gate channel of seven Metal3 lines shared by both pull-up rows,
- pull-up row B (slots 32..63, gate contacts above, half a pitch over so that the two rows' gate stubs interleave),
- vs rail B, the vss rail over a substrate tie, and the pull-down row (34 slots),
- the pull-down's channel of six Metal3 lines.

Every unit is one device with its drain and source as Metal1 columns. One column joins its row's x strip, the other
runs in Metal1 to the row's rail. A 4 um strap on the left joins the three x strips. The series rppd lies on its
side left of the strap, just above the pull-down strip, with one head facing the strap and the other facing the
pad. The pad side runs at the head's full length to a 6 um square landing at the left edge, which is kept clear
for the port's pad and ESD. A strap on the right and a Metal4 and Metal5 plane over the pull-up rows join vs rails
A and B. A ring of substrate ties around the block and the tie under the vss rail are the only body contacts, so
the body is vss.

### Unit order

We place the units in bit-reversed order of their turn-on sequence. The sequence numbers the base first, then
bit 0 and up to the MSB. Slot s takes the unit whose sequence number, reversed over six bits, is the s-th
smallest. For the pull-up's 64 slots this is the plain bit reversal: the MSB's units take every other slot, bit 4
every fourth, and so on. Whatever code is on, its units are spread at an even stride along the x strips and the
rails, so the current does not gather at one end. The lowest sequence bit picks the row, so every bit from 1 up
is split evenly between rows A and B. The pull-down's 34 slots take the same ranking: the base units land in
slots 0, 9 and 17, and bit 4 in 16 slots at a stride of two or three.

### Wiring

The wiring is sized for resistance as much as for current, because every Ohm in series moves the calibrated codes
(doc/notes/drv-layout-wire-resistance.md). Where a path uses several metal layers, the vias between them go in
pieces of about 1.2 um, Via1 and Via3 in every other piece and Via2 and Via4 in the rest. Magic cannot keep a
Via2 over a Via1, and the pieces give its resistance extraction a node every 1.2 um.

| path | drawn |
|---|---|
| vs rails A and B | 2.5 um, Metal1 to Metal5, 144 cuts of each via |
| vs strap | 2.4 um, Metal1 to Metal5, Metal1 and Metal3 to Metal5 where the gate lines cross in Metal2; its Metal1 and the rails' end 0.3 um from the ring's tie (M1.e asks 0.22 um beside a line wider than 0.3 um) |
| vs plane | Metal4 and Metal5 over both pull-up rows and their channel, 0.6 um from the x strap and the vss rail (M4.f) |
| vss rail | 2.5 um, Metal1 to Metal5, 300 Via1 cuts |
| x strap | 4 um, Metal2 to Metal5 |
| x strips | 5.5 um in Metal2 and Metal3 (pull-up rows), 3.2 um in Metal2 to Metal5 (pull-down row) |
| rppd heads | a Metal1 plate under 149 Via1 cuts (pad) and 122 (x) |

The kit's standard-cell technology LEF, layer sections Metal1, Metal2 and Via1 (DCCURRENTDENSITY AVERAGE), allows
1 mA/um in Metal1, 2 mA/um in Metal2 to Metal5 and 0.4 mA a Via1 cut, far above the 2.25 mA of Vs code 31 on every
path above. The series rppd's own limit comes from the kit's KLayout PCell technology parameters
(rppdG2_ipspec, 1.2 mA per um of width, which the rppd PCell reports as Imax). At Vs code 31 its 5.7 um carry
0.39 mA/um (bench drvreach, row rppd_density of signoff/slvs_drv.toml).

### Ports

| port | layer | place |
|---|---|---|
| gpu0..gpu6 | Metal3 | right edge, upper channel |
| gpd0..gpd5 | Metal3 | right edge, lower channel |
| vs | Metal4 | right strap, at the upper channel |
| vss | Metal2 | right end of the vss rail |
| pad | Metal3 | landing at the left edge |

### Results

The block passes the kit's KLayout DRC deck with no error and matches spice/slvs_drv.spice in LVS. Its
extracted (capacitance) netlist replaces the schematic's wire-load estimates. Area and wiring capacitance
come from `signoff run signoff/slvs_drv.toml` after `make layout`. The bench drvreach drives the extracted (capacitance)
driver's gates from predrv's transistor schematic, which it includes from spice/predrv.spice. The predriver has no
layout and its own rows are judged in signoff/crislane.toml, so here it only drives the gates. The drvreach rows
below come from `signoff sim signoff/slvs_drv.toml drvreach --corner tt` (and ss, ff), extracted (capacitance) driver with the
predriver's schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| area | 2022 um2 | | |
| wiring capacitance | 463 fF | | |
| drvreach err_ohm (at most 3 Ohm) | 0.872 | 0.494 | 1.354 |
| drvreach CPU-s | 13.8 | 14.1 | 14.8 |

Of the wiring capacitance, node x carries 266 fF against the 46 fF estimated before the layout, because its
strips cover all three rows and the strap and the pull-down strip run up to Metal5. vs carries 235 fF and vss
157 fF, the gate lines 11 to 40 fF each and pad 11 fF.

The metal and vias add 0.53 to 0.59 Ohm to the pull-up and 0.71 to 0.74 Ohm to the pull-down at their mid and
top codes (1.02 Ohm at pull-up code 4 and 0.86 Ohm at pull-down code 8), solved with the kit's typical sheet and
via values. Magic's resistance extraction (parasitics = "rc", a scratch configuration) also counts the units'
diffusion contacts, which the kit's MOS model holds already (rsw1), and 0.30 Ohm more at the rppd heads than the
model leaves out. With it the codes move up by at most 2 at tt, 4 at ss and 1 at ff, the pull-down's code at ss
reaches 25 of 31, and err_ohm is 0.809 at tt, 0.398 at ss and 1.190 at ff. The sign-off keeps the
capacitance-only extraction.

## Calibration

The calibration is asymmetric. The 5-bit pull-down is trimmed once at Vs code 12 (205 mV). The 6-bit pull-up is
trimmed at each of the 32 Vs codes into a 32 x 6 table. Codes change only outside HS, and the table and the
pull-down code are held through LP and ULPS, so a return to HS waits only for Vs.

The replica calrep is the driver loop at 1/4 scale: Vs, Rpu', Rs', calp, the 400 Ohm reference, caln, Rs', Rpd' and
ground. Each replica unit is four of the driver's units in series, the half unit eight, and Rs' is four of the
driver's rppd in series. A stack of four matches a quarter of a unit at every bias and corner, where a unit drawn at
a quarter width read 10-20 % too resistive (doc/notes/calrep-narrow-units.md). At balance calp sits at 3/4 Vs and
caln at 1/4 Vs, as the pads do.

| comparison | cal_sel | inp | inn | balanced when |
|---|---|---|---|---|
| pull-down | 0 | caln | calp / 3 | Rs' + Rpd' = 200 Ohm, whatever the pull-up is |
| pull-up | 1 | caln + 2/3 (Vs - caln) | calp | Rpu' + Rs' = 200 Ohm, whatever the pull-down is |

With cal_swap low, v(inp) - v(inn) > 0 means the selected path's resistance is too high, so the SAR keeps the bit
under trial. cal_swap exchanges the comparator inputs. The unselected divider is switched out, and both comparator
inputs see the same source network with about 1 pF each: calp and caln reach their inputs through a copy of the
divider (two units to one end, one unit and a 40 um switch to the other, both ends on calp or caln), its units
5 % short for the 150 Ohm that calp and caln add themselves. The comparator's kick at each decision then moves
both inputs alike, where a single resistor of the same DC value left the pull-down comparison about 0.11-0.23 mV
high and the pull-up one 0.13-0.23 mV low at ss (doc/notes/calloop-kick-sources.md).

The comparator calcmp is a PMOS input pair that integrates its difference current onto two 0.34 pF nodes while
cmp_ck is high, an NMOS StrongARM latch that fires when those nodes reach about 0.5 V, and an SR latch that holds q
until the next rising edge. The latch fires while the pair is still saturated, so the trim currents keep their
weight (doc/notes/calcmp-late-decision.md). The trim is a 7-bit current DAC that steers binary-weighted currents
into either node, and q is 1 when v(inp) - v(inn) + offset + (trim - 64) x step > 0, with trim the unsigned code.
A 5 % copy of the tail current stays on while cmp_ck is low, which keeps the common-mode kick at the clock edge
small. Once the latch has decided, the tail is switched off and the integrating nodes are reset for the rest of the
clock's high phase, so the inputs see no kick from the nodes climbing to vdda (doc/notes/calloop-kickback.md). The
trim's unit current comes from a 1/64-width copy of the input pair driven by a fixed fraction of vdda, so the trim
step follows the pair's gm (doc/notes/cmp-trim-step-corners.md). calcmp has no enable pin and draws 139 uA with its
clock stopped. Its sizes and figures are in
doc/notes/calcmp-design.md.

zcal runs the Vs codes in the order 12, 0, 1, ..., 11, 13, ..., 31, so the pull-down is trimmed before any pull-up
comparison depends on it. At each code:

1. The comparator is auto-zeroed. cal_az shorts its inputs at the common mode of the comparison that follows, a
   7-bit trim SAR runs from 64 with one comparison every 2 wclk, and a rounding decision at T + 1/2 takes the sign
   of a count in which the trim alternates between T and T + 1.
2. At code 12 only, a Vs-present check follows, then the pull-down SAR with the pull-up at code 32.
3. The pull-up SAR starts VS_STEP (24 wclk) after the Vs code changed. Each replica comparison waits for the
   replica's 1 pF inputs to settle after a code change, by the size of the step: SETTLE (2 wclk, 12.8 ns) for one
   or two codes, one more for bit 2, two more for the higher bits and the swapped pair, and three more for the
   first comparison of a SAR and the Vs-present check (doc/notes/replica-settle-wait.md).
4. The final decision of each SAR is taken with cal_half high, at the result plus half a unit, so the stored code
   is the one nearest 200 Ohm in the replica and 50 Ohm in the driver.
5. At codes 8-31 the last two bits of each SAR take the majority of three decisions. At codes 0-7, where the
   pull-up comparison moves only about 0.17 mV per Ohm, the last two bits and the rounding decisions take the sign
   of a count of COUNT_LOW comparisons (8 by default, 8 to 16).
6. At Vs codes 0, 12 and 31 a swapped pair checks the loop's sense after each SAR, at the result plus and minus
   SWAP_LSB (4 LSB, doubled at codes 0-7). A disagreement sets sense_err and never cal_err, because near the
   rounding point noise can decide it (doc/notes/logic-swap-check-noise.md).

cal_err is set from explicit comparisons at the code rails (a target outside the range), never from a bit that did
not flip. A missing Vs ends in vs_timeout, and a watchdog ends a calibration that overruns, so a reference resistor
out of reach ends flagged, never hung. cmp_q is taken into one flop and used a wclk later, and after code 0
the auto-zero and pull-up searches start in a window around the last code's result. With the default registers
the whole calibration takes 2752 wclk (17.61 us). The registers, counts and status bits are given in doc/logic.md.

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

In sign-off the calibration runs on the model. Bench driver measures the blocks at the corner, lets the real zcal
calibrate on the model with the regulator under the CAL load and seeded comparator noise, and puts the codes it
found on the transistor predrivers and driver halves in the loop through 100 Ohm at all 32 Vs codes. It repeats the
calibration with +5 mV and -5 mV in series with the comparator input, and with 10 noise seeds at Vs codes 0-3. The
lane bench takes its codes in the same way, and then sends a PRBS7 burst through the model at those codes to
compare the far-end eyes (row model_match). Bench calloop closes the loop on transistors, with the real zcal
through ngspice's d_cosim around the transistor calrep and calcmp, with Vs from the regulator's transistors
(its code from the logic's vsc, the dummy and the replica switched by the logic's cal_en), at Vs codes 0, 12, 27
and 31 at tt and 12 and 27 at ss and ff, and compares the codes with those the real logic finds on the model of the
same corner. zcal runs code 12 first and then 0 to 31, and windows each code's auto-zero and pull-up search around
the code before it, so the bench also visits 26 before 27 and 30 before 31. It reads zcal's phase and window flag
from the trace and row calloop_windows holds that the searches at 27 and 31 stayed in their windows. The deck stops
a wclk after done. make calloop-full runs all four codes at every corner and three mismatch samples at tt. The replica
carries the drawn driver's wiring resistance scaled by four (0.84 Ohm on the pull-up and 0.95 Ohm on the pull-down
in the driver's scale), which bench drvwire reads from Magic's resistance extraction of the drawn driver
(doc/notes/calrep-wiring.md). Bench calmc takes the
calibrated pull-up over 10 mismatch samples at tt. Each sample is one ngspice session, in which the replica and the
driver are swept in DC at Vs codes 0 and 31, and the comparator, read in as a second circuit, is auto-zeroed at the
pull-up comparison's common mode and its residual threshold found. The SAR and the half decision are then taken on
the replica's tables less that threshold, and the driver's pull-up is read at the code found. Two runs of one sample
would repeat the same draws on their first devices (doc/notes/mismatch-seed-sessions.md). The
comparator's kickback first left a residue on the 1 pF inputs that differed between the auto-zero and the replica
comparisons, and the codes missed the balance by up to 3 LSB. A separate auto-zero path for inn in calrep, the
end-of-decision reset in calcmp and the size-dependent settle wait brought every code within 1 LSB at tt, ss and
ff (doc/notes/calloop-kickback.md). Once the replica carried the driver's wiring the pull-down at ss missed by
2 LSB again, from the kick itself taken back through the inputs' unlike source networks; the divider copies on
calp and caln put the loop's codes on the replica's DC balance (doc/notes/calloop-kick-sources.md).

## Sequencer and HS entry

seq walks RESET, CAL, STOP (LP-11), HS-RQST (LP-01), BRIDGE (LP-00), HS-PREP, HS-ZERO, HS-SYNC, HS-DATA, HS-TRAIL
and back to STOP. ULPS is entered from STOP by an escape sequence and left through a Mark-1 wake-up back to STOP.
Every wait is a count of wclk, so the sequencer never waits on an analog block.

- reg_en and reg_ld rise at the HS request (LP-01), so Vs settles under LP-01 and LP-00. reg_ld is also high
  through CAL, where dummy section A and the replica load Vs together.
- hs_en rises and reg_ld falls on the same wclk edge at the start of HS-ZERO.
- From the request to that edge the sequencer waits VS_WAIT (32 wclk, 205 ns, the register's floor), longer than
  the 200 ns Vs settling limit, because no pin reports that Vs has settled.
- With KEEP_VS and KEEP_LOAD set (the default) the regulator and the dummy stay on in STOP after calibration, and
  reg_ld rises on the edge that ends the trail, so the dummy takes the driver's load without a step. Vs counts as
  held once a burst has run at the present code, and the next request then waits only LP_WAIT (16 wclk, 102 ns).
  Without the dummy in STOP the pass current charges Vs 190 to 310 mV high when the driver's load leaves, so
  clearing KEEP_LOAD, a code change, ULPS, a recalibration or a disabled regulator clears the held state
  (doc/notes/modechange-vs-held-return.md, doc/notes/logic-vs-held.md).
- HS-ZERO lasts at least 24 wclk (154 ns), so Vs recovers from the channel's common-mode charge before the sync
  byte (0xB8, LSB first). HS-TRAIL lasts at least 12 wclk.

At the handover the driver charges the channel's common mode from 0 V. Bench hsentry runs it from LP-00 at Vs
codes 0, 27 and 31 with the real predrivers, driver halves, LP drivers and channel. Vs dips by up to 52 mV (code
31) and is back within one LSB of its HS-0 value 7.1, 12.4 and 20.7 ns after the edge at tt, ss and ff, against
the 50 ns that row vs_handover_recovery allows, a third of HS-ZERO. At code 0 the dip is about 6 mV. After HS-ZERO
the bench sends the sync byte, PRBS7 and 0101, and Vs stays within 6.5, 5.7 and 8.5 mV of its HS-0 value under
the sync and PRBS7 (row hsentry_vs_err) and within 4.2, 6.0 and 6.1 mV under 0101, the worst of the three codes
(CI run of d7d70f8, extracted (capacitance) driver).

## LP driver and mode changes

Each pad carries an lpdrv beside its HS driver half. Its output devices (a 40 um PMOS and a 13 um NMOS) are each
about an eighth of its 445 Ohm, and a 6 x 8.8 um rppd carries the rest, so the rppd's spread sets the spread of
the edges. The edge is about 2.2 RC of that resistance and the 20 to 22 pF of pad, line and far pad, 18 to 24 ns
over the corners. Each output device is turned off by a strong branch and on by a weak stack, so the two never
conduct together, and en low turns both off whatever d is. Disabled, it adds about 40 fF and a few nA to the pad
(doc/notes/lpdrv-fast-edge-ff.md).

Bench lpdrv also drives lumped loads of 0, 5, 20 and 70 pF from one lpdrv with its HS half off, and rows lp_tx_*
hold its 15-85 % edges and slew rates against the table LP Transmitter AC Specifications (MIPI Alliance
Specification for D-PHY, version 1.1, section 9.1.2). The slew is the fastest 50 mV of either edge, and for the
floor the slowest inside the table's window. Because the edge is the RC of the driver's resistance and the load, it
meets the table at 20 pF only. At 0 and 5 pF it is too fast (up to 2.6 V/ns and 462 mV/ns), at 70 pF too slow (48
to 61 ns), and its RC tail falls under the 30 mV/ns floor (`signoff sim signoff/crislane.toml lpdrv` at tt, ss and
ff, schematic). These rows stand in signoff/pending.

We tried three slew-controlled drivers, each a reference current from the Vs DAC's input diode into a cap_cmim
around the output devices (doc/notes/lpdrv-slew-miller-gate.md, lpdrv-slew-current-gain.md and
lpdrv-slew-linear-ramp.md). The third met the table at tt and ff and missed it at ss only by 0.2 % (the edge into
70 pF) and 5 % (the slew floor), with the output impedance at least 154 Ohm and the off-state load below the RC
driver's. It was not adopted, because a linear ramp broke three mode rows that the RC driver meets:

- The line leaving the trail high swings only 0.85 V into LP-11, and a ramp's 10-90 % time shrinks with its swing
  (13.6 ns at tt against 15).
- THS-PREPARE lost 10 to 14 ns, because a ramp crosses 550 mV later than an RC edge does.
- TEOT grew by 5.5 ns at ss.

A reference current into a capacitor also spreads 1.5x from ss to ff, so no single slope keeps every edge inside
15 to 25 ns. The rows call for an edge with a time constant that does not depend on the load or the swing: the pad
following an rppd and cap_cmim time constant through a loop around the output devices, with the output impedance
outside the loop.

Bench modechange drives the pad side in transistors from the logic's own outputs. The bench runs lane_ctrl in
Icarus through calibration and two bursts, records the sequencer's line controls, regulator controls and serial
bits a wclk at a time, and plays them into both LP drivers, the predrivers and driver halves, the regulator and
the channel. The deck starts in the first burst's trail and runs through LP-11, LP-01, LP-00 and HS-0 to the
sync word, two payload words and the second trail, at the shortest legal state lengths and with Vs held. The
far-end termination turns on 22 ns after both lines fall below 550 mV and off once both rise above 880 mV, as a
D-PHY receiver's does. The bench found that Vs was not held after a burst while the dummy was off in STOP, which
the KEEP_LOAD default above now mends (doc/notes/modechange-vs-held-return.md).

The serial bits reach the predrivers' inputs later than their bench phase by the delay of the clock buffer, pulse
generator and mux8, which moves 0.25 ns over the corners. Before each run, bench modechange therefore measures it
at its own corner on a short deck: the eight phases from 50 Ohm sources, eight clkbuf and pulsegen and the mux8
with a fixed byte on its data inputs, 6.8 ns long (about 3 CPU-s). The serial lead is the mean of a rising and a falling
serp - serm crossing after its phase's source edge. It reads 0.388, 0.542 and 0.289 ns at tt, ss and ff
(`signoff sim signoff/crislane.toml modechange`, schematic serial path), where 0.38 ns was used at every corner
before.

## Logic ports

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


## Logic flow

`make flow` takes lane_ctrl from the committed RTL through the kit's stock OpenROAD-flow-scripts (platform
ihp-sg13g2, flow/config.mk) into build/flow: synthesis with the slang front end, a floorplan at 40 % utilisation
with a free site beside every cell, placement, the clock tree (clusters of at most 8 sinks, the Liberty fanout
limit), global and detailed routing and fill. Repair runs against the slow and fast Liberty corners together.
The SDC (flow/lane_ctrl.sdc) sets wclk at 6.4 ns with the 5 % derates, gives the core-facing ports 1.5 ns in and
out because the register read is combinational, the analog outputs and the word 2.0 ns, and cmp_q 2.2 ns, the
comparator's decision after cmp_ck leaves the block.

Bench flow times the routed block with each Liberty corner alone and the derates, and reads the markers of
`make flow-drc`, the kit's KLayout deck on the routed GDS without its density rules (the block has no fill) and
without its extra rule set. `make flow-gl` runs the reset test and the self-checking bench's main and
out-of-reach cases on the routed netlist in Icarus. The flow's own LVS is not set up for this platform, so the
routed logic has no LVS. Hold and DRC are met, and setup misses at the slow corner behind cmp_q
(doc/notes/flow-cmp-q-depth.md).

## Model

The model top lane_model (model/lane_model.sv) wraps the real lane_ctrl with a real-number model of each analog
block, one block a file, and the checks below. It generates TxWordClkHS itself and has the same core-facing,
register and status ports as lane_ctrl, plus rx_bit and rx_clk (the model receiver's decision, one per UI) and the
reals vs_mv and far_mv (Vs and the far-end differential voltage).

| file | block |
|---|---|
| wclk_model.sv | ser2to1's wclk divider |
| vsreg_model.sv | vsreg, Vs under the HS or CAL load with one time constant |
| calrep_model.sv | calrep, v(inp) - v(inn) from the DC tables with first-order settling |
| calcmp_model.sv | calcmp, offset, trim step, noise and decision time |
| slvs_drv_model.sv | predrv and slvs_drv, both resistances at the codes and Vs |
| serpath_model.sv | the serial path from the captured word to the pads |
| lpdrv_model.sv | lpdrv on each pad, the LP level reached with an RC edge, high-Z in HS |
| chan_model.sv | the channel as a sum of step responses, one per driver transition |
| rx_model.sv | the far-end receiver, one decision a UI |

model/measure.py measures every parameter on the transistor blocks in the same bench run and at the same corner,
with the block benches' own methods, and writes a plain text file, one `NAME INDEX VALUE` a line. A missing name or
index stops the model at time 0. The names, the equations and what is not modelled are given in
doc/notes/model-parameters.md.

Two benches run the model. Bench model measures only the regulator, replica and comparator and runs the model
with `+far_end=0`: reset to HS ready, the PRBS7 burst at Vs code 27, the LP-to-HS return and a read of the
pull-up table. It prints the reset-to-ready and return times, the check count, cal_err and the codes, and draws the
training trace (rows reset_ready, lp_return and model_checks). None of the model's checks reads the far end, and one
parameter file gives the same count, times, codes and table with and without it (tests/unit/test_model_checks.py).
Bench lane measures every block and runs the same sequence with the far end. Beside the comparison with the
transistor deck it prints the model's eye and bathtub over the whole burst (model_eye_mv, model_eye_ui,
model_bathtub_ui) and the power and latency budget, and draws the bathtub. No row reads those figures. `make model`
takes the training trace from the model bench and the bathtub from the lane bench, both at tt.

The LP line takes its levels, 10-90 % edges and output impedance (lp_voh_mv, lp_vol_mv, lp_rise_ns, lp_fall_ns,
lp_zout_ohm) from bench lpdrv's two decks, run by the lane bench at its corner, and the open far end follows the
difference of the two pads in LP. At tt they are 1200.0 mV, 0.0 mV, 21.6 ns, 21.6 ns and 444 Ohm (schematic), and
they cost about 15 CPU-s.

| plusarg | meaning |
|---|---|
| +params=FILE | the parameter file |
| +rref_ohm=R | reference resistor, 400 by default |
| +vs_stuck=1 | a regulator that never drives Vs |
| +cmp_extra_mv=X | an offset in series with the comparator input |
| +seed=N | comparator and divider noise |
| +far_end=0 | driver, serial path, channel and LP drivers left out, so the file needs only the calibration's blocks |
| +cal_wait_us=T, +request_wait_ns=T | limits of the wait checks (40 us, 2000 ns) |

The checks count as failures when hs_en rises with Vs more than one LSB from its HS target, when vsc, pu or pd
move while hs_en is high, when a lane_ctrl output is X or Z while rstn is high, and when a calibration, a request
or the return to STOP does not end within its wait limit.

The block figures the model takes at the locked corners are these (schematic, from the parameter files of the
clean-clone sign-off run named in the README, at each corner):

| parameter | tt | ss | ff |
|---|---|---|---|
| vs_settle_ns, worst of codes 0, 27, 31 from 0 V | 79.3 | 63.3 | 66.2 |
| vs_hs_mv at code 27 | 400.46 | 397.29 | 402.81 |
| worst vs_hs_mv - vs_cal_mv over the codes | 0.003 | 0.16 | 0.04 |
| cmp_offset_mv, no mismatch | 0.055 | 0.053 | 0.061 |
| cmp_trim_step_mv | 0.1102 | 0.1050 | 0.1216 |
| cmp_noise_uv, with the kT/C of both 1 pF inputs | 119.5 | 133.9 | 106.8 |
| cmp_tdec_ns | 0.99 | 1.40 | 0.70 |
| rep_tau_ns | 3.26 | 4.10 | 2.59 |
| ser_delay_ps, CLK[5] pin to the pads | 622 | 859 | 465 |

At every replica decision the model checks that the comparator's
inputs lie within a quarter of that comparison's code step of their settled value, so a replica slower than the
SAR's waits fails the model's checks (doc/notes/fault-replica-settling.md).

## Block ports

Supplies are last.

| subcircuit | ports |
|---|---|
| calcmp | inp inn ck trim0..trim6 q vdda vss |
| calrep | vs pu0..pu5 pd0..pd4 half en sel swap az calp caln inp inn vdda vss |
| vsreg | iref code0..code4 en ld cal vs vdda vss |
| vsdac | iref code0..code4 en vref vdda vss |
| vsamp | inp inn out en vdda vss |
| vspass | g vs ld cal en vdda vss |
| predrv | d en_pu0..en_pu5 en_pd0..en_pd4 hs gpu0..gpu6 gpd0..gpd5 vdd vss |
| slvs_drv | gpu0..gpu6 gpd0..gpd5 vs pad vss |

On calrep, en low turns the replica and dividers off, so it draws nothing from Vs, and half high adds the half-unit
device to both paths. On vsreg and vspass, cal is the lane pin cal_en and turns dummy section B off while ld is
high. vsdac's en is unused, because the DAC must supply vref for vsamp's preset while the regulator is off.

## Verification cost

The whole of .ci/run must stay under 10,000 CPU-seconds, so that CI finishes within 100 minutes on a 2-core
machine. Each bench states its `minutes`, and faults aim at short benches because a fault reruns its row at every
corner. tests/run_tests.py counts each step's own CPU (user + sys of it and everything it waited for) and the wall
time from the start of .ci/run and prints both against the budget and the specification's 30-minute aim. Neither
gates the run, because a busy host moved unchanged benches by 23-60 %; a wall time over the aim names the
ci_wall_time row of signoff/pending, or says that the file lacks it. After the sign-off runs it also prints a CPU table by bench (runs and
CPU-s over every corner and sample), and it fails when a run's CPU cannot be read. The logic's flow, its DRC and
its gate-level runs take a second thread beside the tests and the drawn driver's sign-off, and the flow gets the
cores of the run's own affinity, because os.cpu_count() ignores taskset.

The largest item is the transistor lane deck, which runs once a corner in bench lane. Before the deck the bench
measures the blocks, calibrates on the model and runs the model's PRBS7 burst at the same codes. After it, the
model's far-end eye is judged on every bit of the burst whose PRBS7 index the deck compared, which over 127 bits is
every index, and compared with the deck's eye by the same measure (row model_match). The deck's time is its 10 ps
step limit and the evaluation of 2,134 MOS devices (doc/notes/lane-bench-cpu.md). Bench model measures only the
calibration's blocks and runs the model without the far end, which bench lane already simulates, and
fault_circuit_model reruns it at every corner. fault_circuit reruns only the comparator's trim sweep (bench
calcmp_trim, doc/notes/fault-cpu.md). The DC tables of the characterisations step their codes through one sweep
in Gray order, so no point falls into gmin stepping (doc/notes/dc-sweep-gmin.md), and vsdac, calmc and hsentry were
cut where no figure moved (doc/notes/bench-cpu.md). The flow's global routing keeps Metal2 and Metal3 for pin
access, which halves the flow's CPU (doc/notes/flow-cpu.md).

The tables come from the clean-clone `.ci/run` of commit d7d70f8, run as a two-core machine runs it (`taskset -c
0,1`, empty HOME, 2026-12-24): 3,404 s wall, 6,428 CPU-s, exit 0. The run of ca4bc2b, with the same benches, took
5,367 CPU-s, and the earlier runs of 9d8bc8b and 2cb4c1a took 8,684 and 11,358 CPU-s with fewer benches, so the
figures move with the host by tens of percent.

| step | CPU-s |
|---|---|
| ser2to1 | 1 |
| units | 31 |
| layout | 2 |
| signoff slvs_drv | 70 |
| flow | 470 |
| flow-drc | 153 |
| flow-gl | 23 |
| signoff crislane | 5,679 |
| whole run | 6,428 |

| bench | runs | CPU-s |
|---|---|---|
| lane | 3 | 1255 |
| calloop | 3 | 1230 |
| hsentry | 3 | 1026 |
| modechange | 3 | 300 |
| driver | 3 | 205 |
| model | 3 | 181 |
| faults/fault_circuit_model | 3 | 180 |
| calmc | 10 | 178 |
| serpath | 3 | 147 |
| calcmp | 3 | 112 |
| calcmp_mc | 30 | 102 |
| faults/fault_circuit | 3 | 93 |
| calrep | 3 | 89 |
| lpdrv | 3 | 88 |
| calcmp_trim | 3 | 88 |
| ser2to1 | 3 | 86 |
| vsdac | 90 | 58 |
| slvs_drv/drvreach | 3 | 48 |
| drvtable | 3 | 44 |
| vsgain | 3 | 29 |
| logic | 1 | 24 |
| faults/fault_logic | 1 | 21 |
| vsstep | 3 | 20 |
| drvwire | 3 | 14 |
| lane_behav | 1 | 11 |
| channel | 1 | 9 |
| flow | 1 | 9 |
| drvsize | 1 | 0 |
| sum | | 5,646 |

## Budgets

Every row of the specification and of the project, at tt, ss and ff, is in the README's results table, from the
clean-clone sign-off run named there. The design's own budgets and goals, tighter than the limits, stand against the
same run here (driver extracted (capacitance), other blocks schematic, or model where marked).

| figure | limit | goal | tt | ss | ff |
|---|---|---|---|---|---|
| energy per bit, PRBS7, code 27 | <= 7.5 pJ/bit | <= 2.0 | 2.009 | | |
| lane power, vdd and vdda | | | 5.02 mW | 4.70 mW | 5.53 mW |
| CLK[3] capture to first bit at the pad | <= 4.0 ns | <= 1.5 at ss | 1.469 | 1.726 | 1.301 |
| far-end eye at code 27 | >= 160 mVppd, 0.65 UI | >= 210 mVppd, 0.8 UI | 268.3, 0.93 | 256.0, 0.91 | 272.1, 0.94 |
| HS request to Vs within 1 LSB | <= 200 ns | <= 100 | 84.6 | 97.5 | 72.1 |
| Vs endpoints, 30 samples | +-25 mV | +-12 | -3.5 to +7.6 | -6.5 to +4.1 | -1.6 to +10.5 |
| Vs under PRBS7 and 0101, codes 0, 27, 31 | <= 12.9 mV | <= 9.7 (<= 12.9 at the crossings) | 6.5 | 6.0 | 8.5 |
| regulator phase margin, worst of nine cases | | | 74 deg | 87 deg | 55 deg |
| calibrated pull-up and pull-down, 32 Vs codes, wiring left out | 45 to 55 Ohm | 48 to 52 | 48.23 to 50.05 | 48.39 to 49.38 | 47.99 to 50.69 |
| reset to HS ready (model) | <= 20 us | <= 12 | 17.96 | 18.00 | 17.96 |
| LP to HS return with stored codes (model, stretch) | <= 150 ns | <= 120 | 108.8 | 108.8 | 108.8 |
| whole .ci/run, two cores | 10,000 CPU-s | | 6,428 (d7d70f8, 3,404 s) | | |

The calibrated resistances leave out the driver's wiring, which the replica now carries (0.84 and 0.95 Ohm), so
they read that much low; with it every one lies inside the 48 to 52 Ohm goal. Three goals are missed. Energy per
bit is 2.009 pJ at tt against 2.0: the predrivers' weaker turn-off saved 0.021 pJ and the loop, which now draws a
little more under data, took 0.018 pJ of it back. Latency at ss is 1.73 ns against 1.5, because the predrivers'
slow turn-on adds to the serial path at ss. Reset to ready is 18.0 us against 12, because the size-dependent
settle wait that the transistor loop needs (about 1.8 us) and the counted decisions at Vs codes 0-7 take the
calibration to 2752 wclk. Both model figures are counts of wclk set by the registers (doc/logic.md), which the
corner's block figures do not move. The crossed supply, temperature and passive corners outside the locked three
are in doc/notes/crossed-corners.md (`make crossed` of commit 9d8bc8b, hsentry of ab19ffd), and the misses left
there stand in signoff/pending with the other open items: the replica's leakage at ff_hot (104.99 nA), the replica
against the wired driver at ss_cold, where the pull-up's strongest code reads 50.10 Ohm at Vs code 31 so calrep
finds no code at 50 Ohm, and the comparator's noise at ff_hot (100.12 uV).
