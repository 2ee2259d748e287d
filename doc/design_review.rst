crislane design review
======================

Every failing case found by the design reviews is kept in the table below with its severity, its fix or the
reason for none, and the test or run that covers it. The R rows come from the review of the design before any
circuit existed, cases 1-4 and the D rows from the reviews of the calibration, sequencer, model and CPU plans, and
the L rows from the review of the first lane's netlists, benches and waveforms. The M rows come from the review of
the calibrated lane with the drawn driver and the P row from the review of the plan beyond the specification. The N
rows come from the review of the repairs that put Vs under data, calibration on the regulator and the D-PHY timing at
the line. The S rows are failures our own benches found later. A row is updated when its fix or
its test changes. A row whose test is not built yet, or whose figure is not met, names its key in signoff/pending.

Unless a row says otherwise, a figure comes from a `signoff sim` run of the bench the row names
(`signoff sim signoff/crislane.toml BENCH --corner C`) on the schematic with estimated wire loads, and three
figures are given at tt, ss and ff in that order. The note a row names records the run. "Release" marks a figure of
the last release's sign-off run, whose lane deck ran 220 UI from LP with driver codes from a DC search. "Model"
marks a figure of the real-number model around the real logic, fed by block measurements made at the corner.

Severity is high where a specification row or the lane itself would fail, medium where a figure or a measurement
would be wrong or unchecked, and low for a form fault or a goal that no row holds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The driver's base segments had no gate. Tied on, a base shorts Vs to ground, and tied to bit 0 it breaks
       monotonic codes.
     - high
     - predrv drives the bases (gpu6, gpd5) with the data and hs.
     - Bench lane, rows prbs_errors and prbs_bits (127 bits compared, with the codes the logic finds on the model).
       Release, 0 errors in 153 bits at every corner. Bench drvtable reports any code whose resistance rises.
   * - R2
     - A pull-down trimmed once at the 400 mV code reads 41-45 Ohm at the 50 mV code, because its Vds falls from
       100 to 12.5 mV in triode. Trimmed at mid code it still spans about 46-57 Ohm.
     - high
     - Trim once at Vs code 12 (205 mV) and linearise with a series rppd of about 35 Ohm at each pad, the
       replica scaled alike.
     - Bench drvtable, row pd_drift (release, 0.29, 0.37, 0.47 Ohm). Bench driver, rows pullup and pulldown, with
       the logic's codes from the model of the corner on the transistor predrivers and driver at every Vs code. The
       pull-down read 49.7-50.1 Ohm at tt (doc/notes/fault-replica-settling.md).
   * - R3
     - Swap-and-average does not cancel the comparator offset at low Vs, a saturated run falsely sets cal_err,
       and the error budget summed past 5 Ohm.
     - high
     - Comparator offset trim auto-zeroed at every Vs code, SAR rounding to nearest, majority of three on the
       last two bits, swap kept only as a check, cal_err from explicit comparisons at the code rails. Budget
       1.5 + 0.5 + 0.75 + 1 + 0.25 Ohm.
     - Bench driver, rows pullup_offset and pulldown_offset, calibrated with +5 mV and with -5 mV in series with
       the comparator input, every Vs code. Bench logic, row logic_cal_flagged, cal_err set only with the
       reference resistor out of reach (cases rref_low and rref_high, doc/logic.md).
   * - R4
     - The pull-up comparison sits at 3/4 Vs, 338 mV at code 31 (356 mV with DAC error), at the ceiling of
       about 340 mV of a PMOS-input comparator at ss.
     - high
     - calcmp's input common mode reaches 0 to 0.42 V at ss.
     - Bench calcmp, row cmp_cm_errors, no wrong decision at +-1 mV at 0.01, 0.36 and 0.42 V common mode at any
       corner (doc/notes/calcmp-design.md).
   * - R5
     - The pass PMOS cannot sink, so from VDD no fixed load pulse suits every code. HS start steps 2 mA onto an
       unloaded loop, in CAL only the replica loads Vs, and a one-stage amplifier cannot reach the pass gate's
       level at ff.
     - high
     - A dummy load equal to the driver loop, raised with reg_en at the HS request, kept through CAL and dropped
       on the wclk edge that raises hs_en. Two-stage vsamp, 62.5 pF on Vs.
     - Bench vsstep, row vs_settle (84.6, 97.6, 72.1 ns), read on the regulator's own dummy. Bench hsentry, row
       vs_handover_recovery: from LP-00 with the real predrivers, driver halves, LP drivers and channel, Vs is back
       within 1 LSB of its HS-0 value 7.1, 12.4 and 20.7 ns after the edge (worst of codes 0, 27 and 31, dips of
       50.9, 47.9 and 52.4 mV), against 50 ns. The handover was first met on an ideal switch and 200 Ohm (M1,
       doc/notes/vs-handover-dummy.md and doc/notes/vs-handover-crossed.md). Bench model, row model_checks, fails
       if hs_en rises with Vs more than 1 LSB from its HS target (model).
   * - R6
     - The replica's dividers load each other's comparison (600 Ohm over the divider, 10 % at 6 kOhm).
     - medium
     - The unselected divider is switched out by cal_sel, and each comparison is arranged so that the selected
       divider's own load does not enter it.
     - Bench calrep, rows rep_error (0.06, 0.10, 0.06 Ohm, doc/notes/calrep-narrow-units.md), rep_az and
       rep_swap. Bench driver, rows pullup and pulldown.
   * - R7
     - The latency measurement can find no edge when bit 0 equals the bit before (the sync byte), or take the
       wrong CLK[3] edge, 3.2 ns off.
     - medium
     - A marker byte whose bit 0 differs from the bit before, launched on a known wclk edge, with the capturing
       CLK[3] edge counted from that launch. No edge found fails the run.
     - Bench lane, row latency (release, 1.42, 1.66, 1.27 ns). The HS-start deck gave 1.43 ns at tt
       (doc/notes/model-serial-delay.md).
   * - R8
     - The LP-to-HS return enabled the regulator only in HS-PREP, after LP-01 and LP-00, about 270 ns.
     - medium
     - reg_en and reg_ld rise at the HS request (LP-01), so Vs settles under LP-01 and LP-00.
     - seq as built (doc/logic.md). Bench model, row lp_return, 108.8 ns with Vs held (model, stretch row, met),
       and row model_checks.
   * - R9
     - Calibrating and settling Vs inside the lane deck costs about 2,100 UI (35 CPU-minutes a corner), over
       120 minutes on 2 cores with the model comparison and the driver SAR.
     - high
     - The lane bench takes its codes from the logic calibrating on the model of its corner, starts the PRBS
       deck in HS with its operating point solved and stops one PRBS7 period after the first compared bit
       (164.5 UI). Every bench states its minutes.
     - Bench lane, the deck took 567, 604 and 554 CPU-s (doc/notes/lane-bench-cpu.md). tests/run_tests.py prints
       the CPU of every bench and the sum after the sign-off run.
   * - R10
     - ser2to1's wclk divider never starts if its reset is the logic's reset synchronised to wclk.
     - high
     - ser2to1 takes the raw rstn and synchronises it to CLK[7] itself.
     - tb/ser2to1_tb.sv (RTL and gate level), bench ser2to1 (release, 0 byte errors at every corner). The lane
       deck releases rstn, so every lane run starts the divider.
   * - R11
     - The far-end 100 Ohm loads the LP states (LP-01 reads 0.41 and 0.79 V).
     - medium
     - The bench receiver switches its termination off in LP, as a D-PHY receiver does.
     - Bench modechange: the logic's recorded outputs drive both LP drivers, the predrivers and driver halves,
       the regulator and the channel from a trail through LP-11, LP-01, LP-00 and HS-0 to the next trail, with
       the receiver's termination switched. Rows mode_lp_high, mode_lp_low, mode_lp_edge_min, mode_lp_edge_max,
       mode_wrong_way, mode_hs0, mode_vs_settle and mode_vs_at_hs at tt, ss and ff. The bench found Vs left
       190-310 mV high in STOP after a burst; the dummy now takes the load at the trail's end
       (doc/notes/modechange-vs-held-return.md).
   * - case 1
     - A 5-bit offset trim over +-8 mV steps 0.52 mV, about 3 Ohm in the pull-up comparison at the 50 mV code,
       so a truncating auto-zero takes the error sum to about 6.5 Ohm.
     - high
     - A 7-bit trim (about 0.125 mV steps) and an auto-zero SAR ending in a rounding decision, so the residual
       offset is at most half a step (under 0.5 Ohm at the 50 mV code).
     - Bench calcmp, rows cmp_trim_step (0.1158, 0.1247, 0.1165 mV) and cmp_trim_nonmono (0). Bench calcmp_mc,
       row cmp_offset over 30 samples at tt against about +-7 mV of trim. Bench driver, rows pullup and
       pullup_offset. Bench calmc, row calrep_mismatch: the calibrated pull-up at Vs codes 0 and 31 over 10
       mismatch samples at tt, with the comparator auto-zeroed in the same draw as the replica and driver. The trim's unit current follows the input pair's gm, so the step stays inside 0.094-0.13 mV
       at the six crossed corners too (doc/notes/cmp-trim-step-corners.md).
   * - case 2
     - Comparing the replica at whole codes only brackets 50 Ohm, so a SAR without a half unit ends up to one LSB
       (about 3 Ohm) off, never nearest.
     - high
     - A half-unit device on each replica path, switched by cal_half for the final decision at code + 1/2.
     - Bench calrep, row rep_code, the driver's own code in all five cases at every corner
       (doc/notes/calrep-narrow-units.md). Bench driver, rows pullup and pulldown.
   * - case 3
     - A 120 kOhm divider tapped at one third with 50 fF at the comparator gives about 0.32 mV rms of kT/C noise
       at 105 C, about 1.9 Ohm rms at the 50 mV code, which a transient does not show. Unequal source
       resistances also make kickback unequal, which auto-zero does not remove.
     - high
     - Dividers of a few kOhm with low-resistance switches, about 1 pF on each comparator input and equal source
       resistance from both. The calibration bench adds divider and comparator noise as a seeded random voltage
       sized from a .noise run.
     - Bench calcmp, row cmp_noise (76.0, 84.5, 69.0 uV, and 118.3, 132.6, 105.8 uV with the kT/C of both 1 pF
       inputs, doc/notes/calcmp-noise.md). Bench calrep, row rep_settle. Bench driver, rows pullup_noise and
       pulldown_noise. On transistors the kick residue still moves the codes (D3).
   * - case 4
     - No pin reports that Vs has settled and no wait count was set, so a sequencer built to 100 ns would raise
       hs_en and drop the dummy while Vs still settles, and no row would see it.
     - high
     - seq waits at least 32 wclk periods (205 ns) from the request to the edge that raises hs_en. The model
       asserts that hs_en never rises before the settling time measured at the corner.
     - VS_WAIT has a register floor of 32 wclk (doc/logic.md). Bench model, rows model_checks (model) and
       reset_ready, 18.2 us (model). Bench vsstep reads Vs on the dummy (row vs_settle), and bench hsentry
       hands the load over to the driver (row vs_handover_recovery).
   * - D1
     - In CAL the 800 Ohm replica sits on the 200 Ohm dummy, a load 25 % heavier than HS (37 % at ff), so the
       pull-up is trimmed at a Vs about 36 mV lower than it runs at (code 31, ss), about 1 Ohm high, a term no
       budget holds.
     - medium
     - The dummy in sections, with the 800 Ohm section off while cal_en is high. Loop DC gain at least 30 dB at
       every corner. Calibration characterised with Vs from vsreg under the CAL load.
     - Bench vsgain, row vsreg_gain_db (48.6, 38.9, 51.8 dB, doc/notes/vs-loop-gain.md). Bench hsentry, row
       vs_handover_recovery (M1); the six crossed corners were run on vsstep's former stand-in
       (doc/notes/vs-handover-crossed.md). Vs under the CAL load lies within 0.005, 0.11 and 0.04 mV of Vs under the
       HS load (benches/vsreg_char.py, doc/notes/vs-regulator.md), and benches driver and calloop calibrate on
       it.
   * - D2
     - At code 0 the pull-up comparison moves 0.167 mV per Ohm. Comparator noise of 0.1 mV plus the kT/C of two
       1 pF inputs is 0.14 mV rms, 0.84 Ohm a decision, so the error sums past 5 Ohm at codes 0-3.
     - high
     - At Vs codes 0-7 the last trim bits, the last SAR bits and the rounding bit take the sign of a count of 8 to
       16 decisions. kT/C is part of calcmp's noise budget, and reset to ready is recounted with every decision.
     - Bench driver, rows pullup_noise and pulldown_noise, 10 noise seeds at Vs codes 0-3 (model calibration,
       transistor driver). Bench model, row reset_ready, 18.2 us with the counted decisions (model).
   * - D3
     - The loop may never close on transistors. The replica's 2.7 ns input settling against one-wclk SAR steps
       (9 % left, about 2 LSB at code 31), kickback, the sense of q changing with sel and swap, and
       replica-to-driver mismatch are invisible to a model built from static tables.
     - high
     - Bench calloop runs the real zcal through d_cosim on the transistor calrep and calcmp at Vs codes 12 and
       27 at every corner, and make calloop-full adds codes 0 and 31 and 3 mismatch samples at tt. Each SAR
       step waits by its size for the replica's measured settling (3.2, 4.1 and 2.6 ns at tt, ss and ff):
       SETTLE (2 wclk) for one or two codes, up to SETTLE + 3 for the first comparison of a SAR. The model
       checks at every replica decision that the inputs lie within a quarter code step of settled.
     - Bench calloop, row calloop_code met (0, 1 and 0 LSB at tt, ss and ff) after the third attempt
       (doc/notes/calloop-kickback.md). Rows calloop_rpu and calloop_rpd met. Bench model, row model_checks (the
       settling check), and fault_circuit_model (a slow replica) caught there. The codes are compared with the real
       logic's calibration on the model of the same corner, with Vs from the regulator under the CAL load.
   * - D4
     - Two transistor lane decks a corner at 1,500 CPU-s take 9,000 of the 10,000 CPU-s budget before the other
       benches and the fault reruns.
     - high
     - Lane deck under 700 CPU-s a corner, drvtable stepping Vs inside each code, faults aimed at short benches.
       Sharing results between benches was refused, because benches share no results in this sign-off. Bench
       lane compares the model with the transistors on its own deck, so the lane deck runs once a corner.
     - The clean-clone CI run took 9,101 CPU-s in all (doc/design.md, Verification cost): the lane bench 730 CPU-s
       a corner with its 127-bit deck, modelcmp 451 on a deck cut to 36 shared PRBS7 bits
       (doc/notes/modelcmp-shared-bits.md), the DC tables without gmin stepping (doc/notes/dc-sweep-gmin.md).
       With the comparison inside it, bench lane took 537 CPU-s at tt, 431 of them in the deck (row model_match,
       `signoff sim signoff/crislane.toml lane --corner tt`).
       tests/run_tests.py prints a CPU table by bench with the sum against 10,000 CPU-s and says so when it is
       over.
   * - D5
     - The swap check at the rounding point is decided by noise, so straight and swapped decisions disagree at a
       quarter to a third of codes on a working loop.
     - low
     - The swapped pair is taken at the result +-4 LSB (SWAP_LSB, doubled at Vs codes 0-7) at Vs codes 0, 12
       and 31, and reported as status only (sense_err), never as cal_err.
     - Bench logic, row logic_failures, with the check on (logic model, doc/notes/logic-swap-check-noise.md). On
       transistors the pull-up's swapped pair disagreed at tt and ss (bench calloop,
       doc/notes/calloop-results.md).
   * - L1
     - At the handover Vs drops 30-40 mV at every corner while the driver charges the channel's common mode from
       0 V. It recovers in 15 ns at tt and 70 ns at ss, and at ff overshoots to 430 mV, still 10 mV high 70 ns
       later while the lane bench compares data.
     - high
     - The lane bench sends data after the HS-zero time, starting in HS with its operating point solved. Bench
       hsentry starts from LP-00 and charges the channel itself, and sends data after HS-ZERO (M1, M2).
     - Bench lane, row lane_vs_err. Bench hsentry, rows vs_handover_recovery (7.1, 12.4, 20.7 ns) and
       hsentry_vs_err (3.37, 1.48, 5.35 mV under the sync byte and PRBS7).
   * - L2
     - The measurement code (eye, latency, energy, channel, settling, code search) had no known-answer tests.
     - medium
     - Short known-answer tests for every measurement script, with unequal values in both orders wherever a
       worst is picked and a missing or garbled input that must fail.
     - make test-units runs the pytest files in tests/unit, one or more for every measurement (channel, code
       search, device count, lane analysis, vsstep, vsgain, vsreg_char, hsentry, calcmp, calrep, calloop,
       driver, logic, the model's blocks, measurement, parameters, budget and plots, the CPU table).
   * - L3
     - Project files named documents outside the project, work items and scratch folders.
     - medium
     - Those mentions were removed, and doc/design.md carries the design facts.
     - No automatic test. The tree is searched for such names before a landing.
   * - L4
     - This document was prose on four cases without severity, and R1-R11 were kept apart.
     - low
     - This table.
     - None needed.
   * - L5
     - Only one of the four faults was listed as pending.
     - medium
     - Every fault is a [[fault]] of signoff/crislane.toml or has its own pending row.
     - fault_logic (zcal's check at code 0 with its sense reversed, caught by logic_cal_flagged), fault_circuit
       (calcmp's trim weights, caught by cmp_trim_nonmono) and fault_circuit_model (calrep's input capacitors drawn
       ten times too wide, caught by the model's settling check, row model_checks). fault_layout (the pull-down's
       drain contacts drawn at the pull-up row's height) is a [[fault]] of signoff/slvs_drv.toml, caught by LVS.
   * - L6
     - The lane deck takes 1,220-1,500 CPU-s a corner (7 CPU-s a bit) and the whole run about 7,000 CPU-s.
     - high
     - As D4.
     - As D4.
   * - L7
     - Pad edges are 25-45 ps (20-80 %) and the common mode spikes 33-48 mV peak to peak at each transition, far
       faster than 2.5 Gb/s needs, at a cost of about 2.5 mW of the 5.7 mW lane in the predrivers.
     - low
     - The predrivers' final stages turn a segment on slowly and off faster, and the stages before them shrink
       with them (M2, doc/notes/vs-under-data.md). The pads now move in about 60-70, 90-100 and 50-60 ps.
     - Bench lane, row energy: 1.97 pJ/bit at tt (2.31 before), with its parts, the pad edges and their
       deterministic jitter printed.
   * - S1
     - Our own bench modechange found Vs 190-310 mV high in STOP after a burst, because the pass device cannot
       sink when the driver's load leaves and the dummy was off. The next request, counting Vs as held, raised
       hs_en with Vs 37 mV (tt) and 86 mV (ss) off.
     - high
     - KEEP_LOAD is set at reset: the dummy takes the driver's load on the edge that ends the trail and holds Vs
       in STOP (about 2 mA), and Vs counts as held only with it (doc/notes/modechange-vs-held-return.md).
     - Bench modechange, rows mode_vs_at_hs and mode_vs_settle. Logic bench, the waits with and without KEEP_LOAD.
   * - S2
     - Our own flow found every setup miss of the routed logic at the slow Liberty corner behind cmp_q, which
       arrives 2.2 ns into the wclk and drives zcal's whole next state.
     - medium
     - cmp_q is taken into one flop as cmp_ck falls and used a wclk later (fifth attempt). The wclk this adds to
       every decision is won back by searching the auto-zero and the pull-up in a window around the last code's
       result after code 0, with a full search again on a window's edge (doc/notes/flow-cmp-q-depth.md).
     - Bench flow, row flow_setup met (+0.304 ns in the two-core CI run of P4, the worst path now the register
       read), flow_hold and flow_drc met. Bench logic: 2752 wclk of calibration, reset to ready 17.99 us (model), and case far_start, which moves
       the stored trim and pull-up code far off and checks both full searches and the table. make flow-gl passes
       on the routed netlist.
   * - M1
     - vs_handover signed a stand-in: vsstep handed Vs to an ideal switch and 200 Ohm (3.2 mV at tt). On the real
       pad side from LP-00 Vs dips 46 mV and recovers in 7 ns (tt, code 27), and the datasheet said Vs stays put at
       the handover.
     - high
     - Bench hsentry runs the handover from LP-00 at Vs codes 0, 27 and 31 with the regulator, both predrivers, the
       extracted (capacitance) driver halves, both LP drivers and the channel, and the project row vs_handover_recovery holds
       the time from the edge to Vs back within 1 LSB of its HS-0 value for good to 50 ns, a third of the shortest
       HS-ZERO. vsstep reads vs_settle on the regulator's own dummy, with no handover. The datasheet gives the
       dip and the recovery.
     - Bench hsentry, row vs_handover_recovery: 7.1, 12.4 and 20.7 ns (extracted (capacitance) driver), worst
       dip 50.9, 47.9 and 52.4 mV at code 31. Code 0 dips about 6 mV and never leaves the band.
   * - M2
     - hsentry_vs_err could not fail: hsentry sent no data after the sync time. Under PRBS7 Vs sagged 15-17 mV
       below its HS-0 value (modechange, vs_sync_err_mv 16.6, 15.8 and 17.1 mV), over 1 LSB.
     - high
     - hsentry sends the sync byte, 127 bits of PRBS7 and 100 bits of 0101 after HS-ZERO at code 27. The cause
       was the predrivers' crossover: the driver loop drew 0.16 mA more under PRBS7 than in HS-0. The final
       predriver stage now turns a segment on with a weak PMOS and off with a stronger NMOS, and the short both-off
       gap balances the crossover that is left (doc/notes/vs-under-data.md). The lever was the pad edges alone;
       the regulator's bandwidth and its 62.5 pF did not change. modechange's vs_sync_err_mv is a row as well.
     - Bench hsentry, row hsentry_vs_err: 3.37, 1.48 and 5.35 mV. Vs under 0101 (printed): 1.69, 5.57 and
       3.45 mV. Bench modechange, row mode_vs_under_data: 3.91, 1.08 and 7.73 mV.
   * - M3
     - calloop fed Vs from a bench source (0.2 Ohm onto 50 pF) in place of the regulator, so the regulator's answer
       to the replica's load step at each SAR trial never entered the loop, and codes 0 and 31 ran in no CI bench.
     - high
     - calloop takes Vs from vsreg's transistors, its code from the logic's vsc and en, ld and cal from the
       logic's cal_en, at Vs codes 0, 12, 27 and 31 at tt and 12 and 27 at ss and ff
       (doc/notes/calloop-regulator.md).
     - Bench calloop, rows calloop_code (0, 1 and 0 LSB), calloop_rpu and calloop_rpd
       (doc/notes/calloop-results.md). With the replica carrying the driver's wiring (M4) the pull-down at ss
       first landed on code 26 on transistors against 24 on the model (2 LSB): each comparison's two inputs had
       unlike source networks, so the comparator's integration kick read +0.11 to +0.23 mV on the pull-down
       comparison and -0.13 to -0.23 mV on the pull-up one, which the auto-zero never saw
       (doc/notes/calloop-pd-ss.md). calp and caln now reach the comparator through a copy of the other input's
       divider; every comparison lies within 0.07 mV of the auto-zero, and every transistor code but one (the ss
       pull-up at Vs code 12, whose balance is 0.08 LSB from its half decision) lies on the replica's DC balance.
       Three attempts are recorded in doc/notes/calloop-kick-sources.md. Vs at the comparisons that decide the
       last LSB lies within 0.36 mV of its DC value.
   * - M4
     - The drawn driver's wiring resistance (0.84 Ohm on the pull-up, 0.95 Ohm on the pull-down at mid codes,
       rppd heads included) was in no row and not in the replica, and extracted figures did not say they were
       capacitance only.
     - medium
     - The replica carries the wiring scaled by four (rsil XRWU and XRWD in spice/calrep.spice). Bench drvwire
       reads the wiring from Magic's resistance extraction of the drawn driver, and bench calrep compares the
       replica against the driver with that wiring at its pad (doc/notes/calrep-wiring.md). Every extracted
       figure says "extracted (capacitance)".
     - Bench drvwire, rows rep_wire_pu and rep_wire_pd (0.001 and 0 Ohm against 0.3). Bench calrep, row
       rep_error with the wiring counted: 0.048, 0.033 and 0.057 Ohm (0.945, 1.349 and 0.667 Ohm with the wiring
       on the driver alone).
   * - M5
     - D-PHY timing at the line was measured nowhere. TLPX and THS-EXIT sat 1.2 ns and 2.4 ns above their minima at
       the logic's outputs, trail_len had no ceiling (17 words put TEOT past 105 ns + 12 UI), and doc/logic.md gave
       the serial path's latency as one word where it is about 1.5.
     - high
     - Bench modechange measures TLPX, THS-PREPARE, THS-PREPARE + THS-ZERO, THS-TRAIL, TEOT and THS-EXIT at the far
       end with the timing registers at their floors and at their ceilings, against a published D-PHY
       transmitter's switching characteristics (cited in doc/logic.md). LP00 is 8 to 14 wclk, TRAIL_LEN 12 to 15
       words, LPX 8 to 15, and STOP after a burst 18 wclk. The logic bench writes each timing register past both
       ends (doc/notes/modechange-line-timing.md).
     - Bench modechange, rows mode_tlpx, mode_ths_prepare_min, mode_ths_prepare_max, mode_ths_prepare_zero,
       mode_ths_trail, mode_teot and mode_ths_exit, met at tt, ss and ff with 1.17 ns (TLPX) as the least margin.
       The HS path lags the LP lines by 8.9 ns. Bench logic, 0 failures.
   * - M6
     - Bench drvreach drove the drawn driver's gates from ideal B-sources in place of predrv.
     - low
     - drvreach includes predrv's transistor schematic and drives the extracted (capacitance) halves through it, as drvtable
       does (doc/notes/drvreach-predriver.md).
     - signoff/slvs_drv.toml, bench drvreach, row trim_reach: 0.872, 0.495 and 1.355 Ohm (extracted (capacitance)), 0.871,
       0.495 and 1.355 before. The two-core CI run of P4 gave the same.
   * - M7
     - The lane bench drove the 16 word inputs from ideal sources.
     - low
     - Each word bit reaches its pin through 50 Ohm with the clocks' 50 ps (20-80 %) ramp
       (doc/notes/lane-word-sources.md).
     - Bench lane at tt: every figure within its last printed digit of the run before (eye 268.75 mV, latency
       1.4261 ns, energy 2.3099 pJ/bit). The two-core CI run of P4: eye 268.7, 263.9 and 275.1 mV (extracted (capacitance)),
       0 errors in 127 bits at every corner.
   * - M8
     - CI's wall time was over the 30-minute aim and its CPU over the 10,000 CPU-s budget with no pending row, and
       the test runner claimed a cpu_budget row that signoff/pending did not hold.
     - medium
     - tests/run_tests.py measures the CPU of every step (user + sys, each step's own) and the wall time from the
       start of .ci/run, prints both against the budget and the aim, and fails when a miss has no row in
       signoff/pending (cpu_budget, ci_wall_time). ci_wall_time stands in pending with the figure.
     - tests/unit/test_cpu_table.py (a miss with and without its row, a row with no miss, a comment line). The
       two-core CI run of P4 printed 5,511 CPU-s against 10,000 and 2,983 s against the 1,800 s aim, with the
       ci_wall_time row it names.
   * - M9
     - `make lane` on a clean clone with an empty HOME exited 2 after its figures, because sign-off read
       lane.vs_err_mv (0.37 mV) as lacking its unit's prefix.
     - medium
     - The lane bench declares vs_err_mv as printed. modechange had the same fault on vs_hs_err_mv (0.18 mV), which
       left row mode_vs_at_hs unmeasured, and declares it too. make lane installs NumPy and Matplotlib when they
       are missing.
     - `make lane` at tt: exit 0, every row met, build/plots/eye_tt.png written. A clean clone with HOME unset
       then stopped in make layout, because Magic crashes without HOME, so the Makefile now gives such a run an
       empty HOME. `env -u HOME make lane` on a clean clone with it: exit 0, every row met.
   * - M10
     - The LP driver had no slew control: its edge is the RC of its 445 Ohm output with the load, 0.6 / 0.7 / 0.5 ns
       (15-85 %) into 0 pF and 54.5 / 62.1 / 48.4 ns into 70 pF, and the project's rows held only the 15 cm
       channel.
     - medium
     - Bench lpdrv drives lumped loads of 0, 5, 20 and 70 pF, and rows lp_tx_* hold the 15-85 % edges and the
       slew rates against the D-PHY LP transmitter's AC table. Three slew-controlled drivers, a reference current
       into a cap_cmim around the output devices, were tried and not kept: the third met the table at tt and ff
       but broke mode_lp_edge_min, mode_ths_prepare_min and mode_teot, because a ramp's timing follows its swing
       (doc/notes/lpdrv-slew-miller-gate.md, lpdrv-slew-current-gain.md, lpdrv-slew-linear-ramp.md). The next
       design is the pad following an rppd and cap_cmim time constant through a loop, with the output impedance
       outside it (doc/design.md).
     - Bench lpdrv, rows lp_tx_edge_0pf to lp_tx_edge_20pf and lp_tx_slew_20pf, lp_tx_slew_70pf met; lp_tx_edge_70pf
       (54.2 / 61.4 / 48.3 ns), lp_tx_slew_0pf, lp_tx_slew_5pf and lp_tx_slew_min unmet and in signoff/pending
       (lp_tx_edge_70pf, lp_tx_slew_0pf, lp_tx_slew_5pf, lp_tx_slew_min).
   * - M11
     - cmp_q entered 14-18 cells of zcal's next state unregistered (flow_setup -0.462 ns), and an answer late near
       balance could leave those flops inconsistent.
     - high
     - cmp_q is taken into one flop as cmp_ck falls and used a wclk later. The windowed searches after code 0 win
       the added wclk back (doc/notes/flow-cmp-q-depth.md). The comparator model answers late near balance, by
       the regenerative law fitted to bench calcmp's decision times at 10 uV and 1 mV at the corner, and a decision
       still open when zcal samples it reaches the logic as the previous answer
       (doc/notes/calcmp-late-answer-model.md).
     - As S2. Bench logic: 0 failures with 83 late answers in 5,984 decisions and none missing the capture (figures
       cmp_late, cmp_missed); a directed unit test covers a missed capture. Bench model and make flow-gl pass with
       the same model.
   * - P4
     - CPU and CI did not close on two cores: `taskset -c 0,1 bash .ci/run` took 7,691 s and 14,003 CPU-s.
     - high
     - Bench lane carries the model comparison (row model_match reads lane.eye_err_pct) and bench modelcmp is
       gone. Bench model runs without the far end, which bench lane already models. The faults rerun short
       benches (calcmp_trim, model, logic, doc/notes/fault-cpu.md). The flow's global routing keeps Metal2 and
       Metal3 for pin access (half the flow's CPU, doc/notes/flow-cpu.md), and the flow runs in a second thread
       beside the first steps with the run's own cores. vsdac, calmc and hsentry lost work that moved no figure
       (doc/notes/bench-cpu.md). The lane deck's time is the 10 ps step and device evaluation
       (doc/notes/lane-bench-cpu.md).
     - `taskset -c 0,1 bash .ci/run` on a clean clone of 3f73954 with an empty HOME: 2,983 s wall and 5,511
       CPU-s (flow 572, its DRC 221, sign-off of the lane 4,568, of which the lane bench 1,537), exit 0, SIGNOFF PASS
       for both configurations (doc/design.md, Verification cost).
   * - N1
     - The predriver's both-off gap balanced the pads' charge at Vs code 27 alone, and only code 27 was measured
       under data. At code 31 Vs rose 11.68 mV under 0101 at ss, and 16.12 and 14.64 mV at the crossings
       ss_bcs and ss_cold, over one LSB.
     - high
     - hsentry sends the sync byte, PRBS7 and 0101 at Vs codes 0, 27 and 31, and rows hsentry_vs_err and
       hsentry_vs_toggle take the worst over the codes. The gap's balance moves with the code and the corner, and
       the regulator takes a negative balance at ss twice as hard as a positive one at ff. Every segment's
       turn-off NMOS is 0.70 of its former width, which shortens the gap most where it was longest. Three other
       predrivers were tried and not kept (doc/notes/vs-under-data-codes.md).
     - Bench hsentry, rows hsentry_vs_err and hsentry_vs_toggle (worst over codes 0, 27, 31): 6.52 / 4.22, 5.64 /
       6.03 and 8.58 / 6.08 mV, extracted (capacitance), each within 9.7 mV. At the six crossings of `make crossed`
       the worst is 11.17 mV (ss_cold, 0101 at code 31; doc/notes/crossed-corners.md). Bench lane at tt: 2.009
       pJ/bit.
   * - N2
     - calloop stepped zcal's index to codes 12, 0, 27 and 31, so code 27's pull-up window was centred on code 0's
       result, landed on its edge and searched again in full: calloop_code signed the full-search fallback.
     - low
     - calloop visits 12, 0, 26, 27, 30 and 31 at tt and 12, 26 and 27 at ss and ff, so each checked code is
       reached from the code zcal runs just before it. The bench reads zcal's phase and window flag from its trace
       and prints for each code whether its auto-zero and pull-up search stayed in their windows. The loop deck
       stops on the wclk after done (doc/notes/calloop-results.md).
     - Bench calloop, new row calloop_windows (searches at codes 27 and 31 that ran in full): 0 at tt, ss and ff;
       calloop_code 0, 1 and 0 LSB with the same codes as before. Before the change code 27 fell back at tt and
       ss.
   * - N5
     - CI failed when the run's CPU passed 10,000 CPU-s unless signoff/pending held cpu_budget, and an unchanged
       commit moved from 8,683 to 11,359 CPU-s on a busy host: a gate on seconds was a gate on the host.
     - medium
     - tests/run_tests.py prints the CPU table by bench and by step, their sum against 10,000 CPU-s and the wall
       time against the 30-minute aim, and gates on neither. A wall time over the aim names the ci_wall_time row
       of signoff/pending or says that the file lacks it. The cpu_budget row is gone.
     - tests/unit/test_cpu_table.py (over and under the budget and the aim, with and without the row).
       `taskset -c 0,1 bash .ci/run` on a clean clone of ca4bc2b with an empty HOME: 2,854 s and 5,367 CPU-s,
       printed against the aim and the budget, exit 0, with the ci_wall_time row it names.
   * - N3
     - Figures in the docs did not come from the run they named: the datasheet gave the model's agreement as
       "within 1.4 %" where its own table read 0.42-6.19 %, and an energy split summing to 1.972 pJ/bit where the
       energy row read 2.012.
     - low
     - README, the datasheet and design.md take every figure from one clean-clone CI run, which they
       name: the result tables by `make tables` from its values.csv, the energy split and pad figures from its lane
       bench at each corner, the model's agreement per corner, the CPU tables from its log.
     - The CI run of ca4bc2b: energy split 1.107 + 0.452 + 0.294 + 0.156 = 2.009 pJ/bit at tt against the energy
       row's 2.009; model_match 1.40, 5.61 and 0.22 %, as the datasheet gives them.
   * - N4
     - modechange fed the predrivers with the serial path's lead at tt (0.38 ns) at every corner, while the
       pulse-to-pad delay moves 0.2-0.3 ns over the corners.
     - low
     - Before each run modechange measures the serial lead at its own corner on a 6.8 ns deck of the eight phases from
       50 Ohm sources, clkbuf, pulsegen and mux8, about 3 CPU-s.
     - Bench modechange: lead 0.388, 0.542 and 0.289 ns at tt, ss and ff; every mode row met, THS-PREPARE at its
       floor 44.53, 44.02 and 45.01 ns, TEOT 103.5, 106.0 and 101.3 ns. tests/unit/test_modechange.py holds the
       lead's measurement.
   * - N6
     - The datasheet claimed tracking of supply and temperature; zcal finds codes at reset or recalibration
       and holds them.
     - medium
     - Datasheet: codes held; recalibrate after supply or temperature moves.
     - None: no bench holds codes across a supply or temperature change.
