# crislane: review table

Each finding of the design review of the plan (R1-R11) and each case of the second review (issue 4, in
doc/design_review.rst), with the test or run that answers it and where it stands. Figures come from
`signoff run signoff/crislane.toml` on 2026-12-19 at the corners named (README, Results).

| id | finding | answered by | status |
|---|---|---|---|
| R1 | driver bases had no gate | spice/predrv.spice drives gpu6/gpd5 (bases) with the data and hs; bench lane carries PRBS7 through them; bench drvtable sweeps every code | answered: 0 errors in 153 bits at tt, ss, ff; resistance falls monotonically with code at every Vs code and corner (drvtable) |
| R2 | pull-down trimmed once drifts with Vs | series rppd at each pad (spice/slvs_drv.spice, 70 % of 50 Ohm: doc/notes/drv-series-rppd.md); pull-down trimmed once at code 12; bench drvtable, rows pd_drift and pu_code_margin/pd_code_margin | answered by DC search: pull-down within 0.29/0.37/0.47 Ohm of 50 over codes 0..31 (tt/ss/ff); the calibrated rows pullup/pulldown wait for the loop |
| R3 | swap-and-average does not cancel offset; budget over | needs calcmp (5-bit trim and auto-zero), calrep and zcal | pending: calcmp, calrep, zcal not built (signoff/pending) |
| R4 | comparator common-mode range at 3/4 Vs | comparator bench at 0.01, 0.36, 0.42 V common mode, ss | pending: calcmp not built |
| R5 | regulator at mode change: no sink, droop at HS start, weak amp at ff | vspass holds the 200 Ohm dummy on reg_ld; two-stage vsamp; bench vsstep (codes 0, 27, 31, from 0 V and from VDD, handover to the driver load 200 ns after the request) at tt, ss, ff, rows vs_settle and vs_handover; the lane bench starts on the dummy and hands over on a wclk edge | partly: settling 80/109/59 ns (tt/ss/ff) meets 200 ns; the handover holds 1.1 mV at tt but moves Vs 27.1 mV (ss) and 24.7 mV (ff), over one LSB: pending (doc/notes/vs-handover-dummy.md) |
| R6 | replica dividers load each other | needs calrep | pending: calrep not built |
| R7 | latency bench may find no edge or the wrong CLK[3] edge | benches/lane.py: marker word whose bit 0 differs from the bit before, capturing CLK[3] edge counted from the launching wclk edge, checked against the measured wclk; no edge found fails the run | answered (lane bench) |
| R8 | LP-to-HS return waits for HS-PREP | needs seq and the model (row lp_return) | pending: seq, model not built |
| R9 | CI time | lane bench calibrates (now: DC code search) in a small deck, then one PRBS deck of 350 UI; each bench states `minutes`; the lane bench prints cpu_s; .ci/run prints its wall time | answered |
| R10 | wclk divider never starts under a synchronised reset | rtl/ser2to1.sv synchronises the raw rstn to CLK[7] itself; tb/ser2to1_tb.sv; the lane bench fails if wclk does not rise where it launches words | answered |
| R11 | far-end 100 Ohm loads LP states | mode-change bench with the switched receiver | pending: lpdrv and the mode-change bench not built |
| case 1 | trim too coarse at low Vs | rule in doc/design_review.rst (7-bit trim with rounding) | pending: review2_case1 |
| case 2 | no hardware for the half-LSB decision | rule in doc/design_review.rst (half-unit device, cal_half) | pending: review2_case2 |
| case 3 | divider thermal noise | rule in doc/design_review.rst (12 kOhm dividers, 1 pF, equal sources, seeded noise in the bench) | pending: review2_case3 |
| case 4 | sequencer's Vs wait shorter than the regulator's settling | vsstep hands over 200 ns after the request and reports handover_mv; rule for seq in doc/design_review.rst | pending: review2_case4 (seq, model assertion) |
