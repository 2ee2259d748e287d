# Model: neighbouring noise seeds gave the same calibration

The comparator model draws its input noise with `$dist_normal`, seeded from `+seed`. In a known-answer test of
2000 decisions 0.1 mV above threshold with 0.1 mV rms noise, seeds 5 and 6 gave exactly the same count of ones
(1652), and so did 10 and 11. A sweep of ten seeds would have been five.

## Cause

Icarus's `$dist_normal` starts nearly the same sequence from seeds that differ in the lowest bits. The first
thousands of draws from 5 and 6 fall on the same side of the threshold.

## Fix

`model/calcmp_model.sv` multiplies the plusarg by 1000003 before the first draw. The ten seeds of the driver bench
now give ten different counts, and `tests/unit/test_model_blocks.py` holds two neighbouring seeds apart.
