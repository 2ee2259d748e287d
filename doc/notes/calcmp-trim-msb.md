# calcmp: the MSB of the trim was 0.8 LSB short

**Failure.** Thresholds at codes 61 to 66 (bisections of 14 steps, 0.36 V common mode, tt, schematic) stepped by
0.174-0.176 mV everywhere except 63 to 64, which stepped by 0.039 mV. The step from 31 to 32 was 0.139 mV.
The trim stayed monotonic, but with mismatch the MSB could have reversed.

**Cause.** Each bit steers its current with two PMOS switches. One switch gate came straight from the pin, the
other from a minimum-size inverter. During integration the switches' sources follow a and b up by about 0.5 V,
and the gate on the weak inverter bounced with them, so that switch let part of its current charge its own node.
The inverter did not grow with the bit, so the loss grew with the weight and was worst for the MSB.

**Fix.** Both gates of every bit now come from inverters (trim to tb, tb to tp) whose widths scale with the bit
weight, down to the minimum size for the three lowest bits. Codes 31 to 32 and 63 to 64 then stepped by 0.174
and 0.176 mV. In bench calcmp the per-code steps (from the bit weights) lie within 0.115-0.117 mV at tt and
0.123-0.129 mV at ss after the unit was resized.
