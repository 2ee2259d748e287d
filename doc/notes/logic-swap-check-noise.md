# Swap check decided by noise at low Vs codes

The first bench run (`python3 benches/logic.py`, case main, logic model with the hand-written parameter file,
seed 1) reported sense_err after a calibration whose codes were all right. A trace of the swapped comparisons
showed the input at the result + 2 LSB was only 0.06 to 0.14 mV at Vs codes 0 to 5, against 0.14 mV rms of
comparator noise, so the straight and swapped answers agreed by chance.

Cause. The driver's 35 Ohm series resistor leaves the pull-up units about 15 Ohm to trim, so one pull-up LSB is
about 0.5 Ohm near code 30. At the 50 mV code the pull-up comparison moves about 0.17 mV per Ohm, and 2 LSB is
about 0.16 mV.

Fix. The distance is a register (SWAP_LSB, 4 by default) and is doubled at Vs codes 0 to 7. That gives 0.6 mV or
more at every code, above 4 sigma of the noise. The check stays status only. The same run then passed at every
code.
