# Vs settling: the integrator wound up while the dummy discharged Vs

Seen (scratch single-case transients of the vsstep set-up, tt and ss):
- With vsamp's integrating node X held at vss while en was low, code 27 from VDD took 152 ns at tt: the pass
  stayed off while X climbed 0.5 V at the loop's pace, and Vs undershot to 50 mV.
- With X preset near its operating point, code 0 from VDD still took 146-185 ns (tt-ss): during the 30 ns the
  dummy needs to bring Vs from VDD to 50 mV, stage 1 sees a large positive error and pulls X 0.16 V below its
  operating point; at code 0 the loop is at its slowest (crossover 2.2 MHz at ss), so Vs undershot to 20 mV and
  crept back.

Cause: an integrating loop can only unwind what it has integrated, at the rate of the error that is left. From
VDD the error is large and one-signed for 3 RC of the load, and at code 0 the loop gain is lowest (the pass
current, and with it the output stage's transconductance, is smallest).

Fixes kept:
- Preset: while en is low, X follows vref + Vsg of a PMOS follower (about vref + 0.3 V), near where it settles
  for each code, and the fold nodes are shorted so stage 1 cannot fight the preset. This needs vref while en is
  low, so the DAC runs whenever vdda is up (its en pin is unused).
- A 0.15 pF capacitor from inn (vs) into the stage-1 mirror's diode node: a current C dvs/dt mirrored into X
  that opposes fast moves of vs, so X stays near its preset while the dummy discharges Vs, and it adds about
  10 degrees of light-load phase margin. Worst settle at ss: 145 ns without it, 114 ns with it (vsstep, six
  cases); 109 ns with the first amplifier (dummy recentred to 200 Ohm, clamp removed).
- The output stage was degenerated (6 kOhm) so the loop gain moved about 2:1 over the codes instead of 9:1. It is
  1 kOhm now, with a fixed 5 uA beside the output diode, for a DC loop gain above 30 dB (vs-loop-gain.md). The
  gain then moves by less than 4 dB over the codes at a corner, and the worst settle at ss is 77.6 ns.

Tried and dropped:
- A minimum-current clamp (a copy of the output diode current against 0.3 uA, lifting X below it): it never
  acted once the preset and the capacitor were in, so it went.
- Muting stage 1 while vs > vref + 40 mV: the loop could then never lower the pass current once it was too high,
  and the operating point locked at Vs = 0.33 V for code 0. Muting one sign of error is a deadlock.
- A 5 uA offset current into the output diode (to raise the output stage's transconductance at code 0): faster
  at code 0, but with the 800 Ohm calibration replica alone the phase margin fell to -2 degrees at ff. It came
  back later as a current beside the diode, once the sectioned dummy kept the load at 200 Ohm in CAL as well,
  so that the replica never loads the regulator alone.
- A larger feedback capacitor (0.5-1 pF): the light-load margin rises to 46-64 degrees but the big steps slow
  past 200 ns; the settle is flat between 0.15 and 0.2 pF.
