# Vs regulator: the kit's NMOS output conductance spoiled a mirror ratio and an amplifier gain

Seen, twice:
- vsdac, first cut (scratch DAC deck, code 31): Vs came out 6 mV low at ss and 8 mV high at ff. The 2:1 NMOS
  mirror from the iref pin gave 4.42 uA instead of 4.47 uA at ss and 5.69 instead of 5.56 uA at ff: its input
  diode sat at 0.56 V (ss) / 0.48 V (ff) while the output drain, the PMOS diode, sat at 0.44 / 0.63 V.
- vsamp, folded cascode with 0.5 um cascodes (scratch op at tt/ss/ff, codes 0, 27, 31): Vs missed vref by +9 to
  -19 mV, tracking the level of the integrating node X: stage 1 had a gain of only about 20.

Cause: the lv NMOS draws 5-20 % more current per volt of drain even at L = 16 um (4/16 um at 5 uA: 4.89 to
5.04 uA from 0.4 to 0.7 V, ss), and at L = 0.5 um its output resistance is about 1/(1.2/V x Id): 117 kOhm at
7 uA. Degenerated sinks with only 0.15 V across them sat in the knee and added to it.

Fix:
- vsdac: each 4/16 um NMOS unit has a wide 16/1 um device on top with the gate tied (a self-cascode). Both units'
  drains then sit at the same 0.23-0.36 V whatever the PMOS diode does, with no cascode bias: the ratio holds
  within 0.3 % from ss to ff.
- vsamp: cascodes 20/2 um, sinks 40/10 um on 3 kOhm with the fold nodes at 0.22-0.26 V, and the PMOS mirror
  without a cascode (so X reaches 0.8 V at ss): the systematic error is now +3 to +7 mV at code 0 and within
  3 mV at codes 27 and 31 (scratch op, dummy load, tt/ss/ff).
