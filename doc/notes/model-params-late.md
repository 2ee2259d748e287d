# Model: outputs computed before the parameters were read

The driver model gave 0 Ohm for both halves whenever its codes and Vs held still from time 0, and the replica gave
0 mV. Both blocks compute their outputs in an `always` block sensitive to their inputs.

## Cause

The block's `always` ran once at time 0, before its `initial` block had read the parameter file, and its inputs
never changed afterwards. The tables were empty on that first pass.

## Fix

Each block with a combinational output (`vsreg_model`, `calrep_model`, `slvs_drv_model`) sets a `loaded` flag at
the end of reading and lists it in the sensitivity of that `always`. The test bench in
`tests/unit/test_model_blocks.py` holds the codes constant from time 0 to keep this covered.
