# Vs handover: the rppd dummy is not the calibrated driver loop at ss and ff

Seen: vsstep prints handover_mv, the worst deviation of Vs from its final value after reg_ld falls and the driver
load comes on. The target is one LSB (12.9 mV); it is printed, it gates nothing.

| corner | handover_mv | dummy at 450 mV |
|---|---|---|
| tt | 1.1 | 199.9 Ohm |
| ss | 27.1 | 224.4 Ohm (+12 %) |
| ff | 24.7 | 178.5 Ohm (-11 %) |

(`signoff sim` of the vsstep bench at each corner with a private copy of signoff/crislane.toml that lists only
the cells vsdac, vsamp and vspass; dummy resistance from a scratch operating point of vspass alone.)

Cause: the dummy is an rppd resistor and its switch, 200 Ohm at typical, and the sheet moves it +12 % at ss
(wcs, 105 C) and -11 % at ff. The driver loop it stands in for is calibrated to 50 + 100 + 50 Ohm at every
corner (the bench uses an ideal 200 Ohm). At the handover the regulator therefore sees a load step of about
12 %, 0.25 mA at code 31; the loop crosses over at 3-11 MHz, so Vs follows the RC of the new load for a
few tens of ns before the loop pulls it back.

Not fixed here. What would fix it, for the lead to weigh:
- A dummy that tracks the driver: built from the driver's own segment type and switched with the calibrated
  pull-up and pull-down codes (vspass would need the code pins), or trimmed once by the calibration.
- Handing over at a code whose loop is faster does not help: the step is proportional to Vs.
- Raising the loop bandwidth to hold 12 % within one LSB needs a crossover near 50 MHz, ten times the present
  one and far beyond the regulator's 0.15 mW budget.
The sequencer hands over on the wclk edge that raises hs_en (HS-ZERO), so the deviation falls in the HS-zero
preamble, before the sync byte; whether the receiver tolerates it is a lane-level question (lane bench).
