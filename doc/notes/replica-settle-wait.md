# Replica comparisons taken before the inputs settle

## Failure

We added a check to the model: at every rising cmp_ck of a replica comparison (cal_en high, cal_az low), the
model's inp - inn must lie within a quarter of the present code's step (at that Vs and code) of its settled value.
With the register defaults of the time (SETTLE = 2, every replica comparison 12.8 ns after its code change), the
logic bench failed at tt on this check alone (`signoff sim signoff/crislane.toml logic`, model, tt parameter file
with rep_tau_ns = 3.17 ns):

| case | failed checks |
|---|---|
| main | 55 |
| quiet | 27 |
| rref_low | 65 |
| rref_high | 34 |

In the main case 52 of the 55 were the first comparison of a pull-up SAR (code 32), up to 1.31 code steps from
settled, and the worst was the first comparison of the pull-down SAR at Vs code 12 (code 16, 1.41 steps).

## Cause

- The first comparison of a SAR starts from the auto-zero level or from the other path, not from a neighbouring
  code. Near the balance one code moves inp - inn by a fraction of the average step, so that jump is worth about 75
  of the present code's steps, and 12.8 ns is only 4 time constants.
- Every replica comparison waited the same SETTLE, whatever the size of the step before it. The needed wait grows
  as tau ln(4 N) for a step of N codes. From the residues of the quiet case at tt, scaled to tau = 5 ns, the
  comparisons need 4.5 wclk for the first of a SAR, 3.0 for bits 3 and 4, 2.5 for bit 2, 1.8 for bit 1, and
  3.3 for the swapped pair.

## Fix

zcal waits SETTLE for a step of one or two codes and adds one wclk for each factor of 4 in step size: SETTLE + 1
for bit 2, SETTLE + 2 for the higher bits and the swapped pair, SETTLE + 3 for the first comparison of each SAR and
the Vs-present check. SETTLE stays at 2. Rounding, rail and repeated comparisons keep SETTLE or their 2-wclk cadence.

| run | tt | ss | ff |
|---|---|---|---|
| rep_tau_ns (bench model's calrep measurement) | 3.23 ns | 4.07 ns | 2.57 ns |
| model.check_failures | 0 | 0 | 0 |
| model.ready_us | 18.236 | 18.236 | 18.204 |

Runs: `signoff sim signoff/crislane.toml model --corner X`, model on block simulations of the schematics.
The logic bench passes with 2789 wclk of calibration (17.85 us) and TxReadyHS at 18.23 us, against 2508 wclk and
16.43 us before. A uniform SETTLE of 4 would have cost 19.5 us and still missed the first pull-down comparison at
a 5 ns time constant.

For the margin we edited only rep_tau_ns in copies of the parameter files and ran the logic bench's main case on
the model. With the tt parameter file (quiet case) the check held up to 5.5 ns and failed 26 times at 6.0 ns. With
the ss file of the model run above it held up to 5.5 ns and failed 51 times at 6.0 ns. The wait therefore covers a
third more than the slowest corner and more than the 5 ns that row rep_settle allows.
