crislane design review
======================

Every failing case found by the design reviews is kept in the table below with its severity, its fix or the
reason for none, and the test or run that covers it. The R rows come from the review of the design before any
circuit existed, cases 1-4 and the D rows from the reviews of the calibration, sequencer, model and CPU plans, and
the L rows from the review of the first lane's netlists, benches and waveforms. A row is updated when its fix or
its test changes. A row whose test is not built yet names its key in signoff/pending. Figures are from the last
release's sign-off run at tt, ss and ff unless a row says otherwise.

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
     - Bench lane, 0 errors in 153 bits at every corner. Bench drvtable reports any code whose resistance rises.
   * - R2
     - A pull-down trimmed once at the 400 mV code reads 41-45 Ohm at the 50 mV code, because its Vds falls from
       100 to 12.5 mV in triode. Trimmed at mid code it still spans about 46-57 Ohm.
     - high
     - Trim once at Vs code 12 (205 mV) and linearise with a series rppd of about 35 Ohm at each pad, the
       replica scaled alike.
     - Bench drvtable, row pd_drift (0.29, 0.37, 0.47 Ohm at tt, ss, ff). The calibrated rows wait for the driver
       bench (pending crislane:spec:pullup, crislane:spec:pulldown).
   * - R3
     - Swap-and-average does not cancel the comparator offset at low Vs, a saturated run falsely sets cal_err,
       and the error budget summed past 5 Ohm.
     - high
     - Comparator offset trim auto-zeroed at every Vs code, SAR rounding to nearest, majority of three on the
       last two bits, swap kept only as a check, cal_err from explicit comparisons at the code rails. Budget
       1.5 + 0.5 + 0.75 + 1 + 0.25 Ohm.
     - Driver bench with a planted comparator offset of +-5 mV, logic bench with cal_err only out of reach. Not
       built (pending crislane:spec:pullup, crislane:spec:pulldown, crislane:spec:logic_failures).
   * - R4
     - The pull-up comparison sits at 3/4 Vs, 338 mV at code 31 (356 mV with DAC error), at the ceiling of
       about 340 mV of a PMOS-input comparator at ss.
     - high
     - calcmp's input common mode reaches 0 to 0.42 V at ss.
     - Comparator characterisation at 0.01, 0.36 and 0.42 V common mode at ss. Not built (pending calcmp).
   * - R5
     - The pass PMOS cannot sink, so from VDD no fixed load pulse suits every code. HS start steps 2 mA onto an
       unloaded loop, in CAL only the replica loads Vs, and a one-stage amplifier cannot reach the pass gate's
       level at ff.
     - high
     - A dummy load equal to the driver loop, raised with reg_en at the HS request, kept through CAL and dropped
       on the wclk edge that raises hs_en. Two-stage vsamp, 50 pF on Vs.
     - Bench vsstep, row vs_settle (80.2, 109.2, 58.7 ns). Row vs_handover is met at tt (1.1 mV) and unmet at ss
       and ff (27.1, 24.7 mV), pending crislane:spec:vs_handover.
   * - R6
     - The replica's dividers load each other's comparison (600 Ohm over the divider, 10 % at 6 kOhm).
     - medium
     - The unselected divider is switched out by cal_sel, and each comparison is arranged so that the selected
       divider's own load does not enter it.
     - Driver bench, rows pullup and pulldown. Not built (pending calrep, crislane:spec:pullup,
       crislane:spec:pulldown).
   * - R7
     - The latency measurement can find no edge when bit 0 equals the bit before (the sync byte), or take the
       wrong CLK[3] edge, 3.2 ns off.
     - medium
     - A marker byte whose bit 0 differs from the bit before, launched on a known wclk edge, with the capturing
       CLK[3] edge counted from that launch. No edge found fails the run.
     - Bench lane, row latency (1.42, 1.66, 1.27 ns).
   * - R8
     - The LP-to-HS return enabled the regulator only in HS-PREP, after LP-01 and LP-00, about 270 ns.
     - medium
     - reg_en and reg_ld rise at the HS request (LP-01), so Vs settles under LP-01 and LP-00.
     - Bench vsstep (settling from the request). The model's lp_return figure is not built (pending
       crislane:spec:reset_ready).
   * - R9
     - Calibrating and settling Vs inside the lane deck costs about 2,100 UI (35 CPU-minutes a corner), over
       120 minutes on 2 cores with the model comparison and the driver SAR.
     - high
     - The lane bench picks its codes in a small deck, starts the PRBS deck with Vs at its target and simulates
       at most 350 UI. Every bench states its minutes.
     - Bench lane, 220 UI in 1467-1502 CPU-s a corner. CI prints the CPU of every bench and the sum.
   * - R10
     - ser2to1's wclk divider never starts if its reset is the logic's reset synchronised to wclk.
     - high
     - ser2to1 takes the raw rstn and synchronises it to CLK[7] itself.
     - tb/ser2to1_tb.sv (RTL and gate level), bench ser2to1 (0 byte errors at every corner), start-up of bench
       lane.
   * - R11
     - The far-end 100 Ohm loads the LP states (LP-01 reads 0.41 and 0.79 V).
     - medium
     - The bench receiver switches its termination off in LP, as a D-PHY receiver does.
     - Mode-change bench. Not built (pending lpdrv, mode_change).
   * - case 1
     - A 5-bit offset trim over +-8 mV steps 0.52 mV, about 3 Ohm in the pull-up comparison at the 50 mV code,
       so a truncating auto-zero takes the error sum to about 6.5 Ohm.
     - high
     - A 7-bit trim (about 0.125 mV steps) and an auto-zero SAR ending in a rounding decision, so the residual
       offset is at most half a step (under 0.5 Ohm at the 50 mV code).
     - Comparator characterisation (trim step) and the driver bench with mismatch. Not built (pending calcmp,
       crislane:spec:pullup).
   * - case 2
     - Comparing the replica at whole codes only brackets 50 Ohm, so a SAR without a half unit ends up to one LSB
       (about 3 Ohm) off, never nearest.
     - high
     - A half-unit device on each replica path, switched by cal_half for the final decision at code + 1/2.
     - Driver bench. Not built (pending calrep, crislane:spec:pullup, crislane:spec:pulldown).
   * - case 3
     - A 120 kOhm divider tapped at one third with 50 fF at the comparator gives about 0.32 mV rms of kT/C noise
       at 105 C, about 1.9 Ohm rms at the 50 mV code, which a transient does not show. Unequal source
       resistances also make kickback unequal, which auto-zero does not remove.
     - high
     - Dividers of a few kOhm with low-resistance switches, about 1 pF on each comparator input and equal source
       resistance from both. The calibration bench adds divider and comparator noise as a seeded random voltage
       sized from a .noise run.
     - Replica characterisation and the driver bench with seeded noise. Not built (pending calrep,
       crislane:spec:pullup).
   * - case 4
     - No pin reports that Vs has settled and no wait count was set, so a sequencer built to 100 ns would raise
       hs_en and drop the dummy while Vs still settles, and no row would see it.
     - high
     - seq waits at least 32 wclk periods (205 ns) from the request to the edge that raises hs_en. The model
       asserts that hs_en never rises before the settling time measured at the corner.
     - Bench vsstep hands over 200 ns after the request (rows vs_settle, vs_handover). The sequencer and the
       assertion are not built (pending crislane:spec:logic_failures, crislane:spec:reset_ready).
   * - D1
     - In CAL the 800 Ohm replica sits on the 200 Ohm dummy, a load 25 % heavier than HS (37 % at ff), so the
       pull-up is trimmed at a Vs about 36 mV lower than it runs at (code 31, ss), about 1 Ohm high, a term no
       budget holds.
     - medium
     - The dummy in sections, with the 800 Ohm section off while cal_en is high. Loop DC gain at least 30 dB at
       every corner. Calibration characterised with Vs from vsreg under the CAL load.
     - Bench vsstep. Driver bench and calloop with Vs from vsreg not built (pending calloop,
       crislane:spec:pullup, crislane:spec:pulldown).
   * - D2
     - At code 0 the pull-up comparison moves 0.167 mV per Ohm. Comparator noise of 0.1 mV plus the kT/C of two
       1 pF inputs is 0.14 mV rms, 0.84 Ohm a decision, so the error sums past 5 Ohm at codes 0-3.
     - high
     - At Vs codes 0-7 the last trim bits, the last SAR bits and the rounding bit take the sign of a count of 8 to
       16 decisions. kT/C is part of calcmp's noise budget, and reset to ready is recounted with every decision.
     - Driver bench with at least 10 noise seeds at Vs codes 0-3, model row reset_ready. Not built (pending
       crislane:spec:pullup, crislane:spec:reset_ready).
   * - D3
     - The loop may never close on transistors. The replica's 2.7 ns input settling against one-wclk SAR steps
       (9 % left, about 2 LSB at code 31), kickback, the sense of q changing with sel and swap, and
       replica-to-driver mismatch are invisible to a model built from static tables.
     - high
     - Bench calloop runs the transistor calrep and calcmp with the real zcal at Vs codes 0, 12, 27 and 31 at
       every corner, plus 3 mismatch seeds at tt. The SAR step time is set from the measured settling.
     - calloop, codes within 1 LSB of the model's and calibrated R within 45-55 Ohm. Not built (pending calloop).
   * - D4
     - Two transistor lane decks a corner at 1,500 CPU-s take 9,000 of the 10,000 CPU-s budget before the other
       benches and the fault reruns.
     - high
     - Lane deck under 700 CPU-s a corner, the model comparison on a shorter deck, faults aimed at short
       benches. Sharing results between benches was refused, because benches share no results in this sign-off.
     - CI's CPU table, sum at most 10,000 CPU-s. Model comparison not built (pending crislane:spec:model_match).
   * - D5
     - The swap check at the rounding point is decided by noise, so straight and swapped decisions disagree at a
       quarter to a third of codes on a working loop.
     - low
     - The swapped pair is taken at the result +-2 LSB and reported as status only, never as cal_err.
     - Logic bench. Not built (pending crislane:spec:logic_failures).
   * - L1
     - At the handover Vs drops 30-40 mV at every corner while the driver charges the channel's common mode from
       0 V. It recovers in 15 ns at tt and 70 ns at ss, and at ff overshoots to 430 mV, still 10 mV high 70 ns
       later while the lane bench compares data.
     - high
     - The lane bench sends data after the HS-zero time, starting in HS with its operating point solved. Bench
       hsentry holds Vs within 1 LSB before the first sync bit with the channel charged from LP-00.
       vs_handover keeps its limit.
     - hsentry not built (pending hsentry). vs_handover pending at ss and ff (crislane:spec:vs_handover).
   * - L2
     - The measurement code (eye, latency, energy, channel, settling, code search) had no known-answer tests.
     - medium
     - Short known-answer tests for every measurement script, with unequal values in both orders wherever a
       worst is picked and a missing or garbled input that must fail.
     - make test-units. Channel loss and pulse, the driver code search and the device count are covered by
       tests/unit/test_channel.py, test_drvcodes.py and test_drvsize.py, the lane bench's analysis by
       test_lane_analysis.py.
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
     - Every unbuilt fault has its own pending row.
     - Not built (pending fault_circuit_model, fault_circuit, fault_logic, fault_layout).
   * - L6
     - The lane deck takes 1,220-1,500 CPU-s a corner (7 CPU-s a bit) and the whole run about 7,000 CPU-s.
     - high
     - As D4.
     - As D4.
   * - L7
     - Pad edges are 25-45 ps (20-80 %) and the common mode spikes 33-48 mV peak to peak at each transition, far
       faster than 2.5 Gb/s needs, at a cost of about 2.5 mW of the 5.7 mW lane in the predrivers.
     - low
     - None for now, because no row fails (2.30 of 7.5 pJ/bit). Kept for the energy work.
     - Bench lane, row energy.
