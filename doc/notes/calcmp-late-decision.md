# calcmp: a single StrongARM decided with its input pair in triode

**Failure.** The first working topology was a PMOS-input StrongARM: the pair integrated onto a and b, a PMOS
cross-coupled pair with its sources on a and b, an NMOS cross-coupled pair to vss. Two things went wrong.

- Decision time 2.2 ns at 1 mV, tt (scratch deck, schematic), over the 2 ns limit before the 10 uV case.
- Its trim, binary-weighted currents steered into a or b, measured 0.033 mV per code at tt where the pair's gm
  gave 0.12 mV, with single steps between 0.002 and 0.17 mV (`signoff sim` of bench calcmp, tt, with an earlier
  trim-linearity method).

**Cause.** The outputs of that StrongARM must climb an NMOS threshold after a and b have climbed a PMOS threshold,
so a and b reach 0.7-0.9 V before the latch regenerates. By then the input devices are in triode (their drains
within a few tens of mV of the tail node, gates at the input). In triode the pair behaves as two resistors, so a
fixed current added to a or b hardly moves the decision while the gate voltages still do. Trimming the input
devices' width instead depended on the same region: 0.051 mV per unit at 0.36 V common mode against
0.156 mV at 0.01 V (scratch bisections, tt). A version that switched the trim devices in their sources left
floating nodes that dumped charge into a at low common mode, a 1.25 mV offset at 0.01 V.

**Fix.** The pair now only integrates, and an NMOS StrongARM latch takes a and b on its input gates. It fires
when a and b reach about 0.5 V, while the pair is still saturated at 0.36 V common mode, so the decision is made
in the integration phase and the steered currents keep their weight. At every corner the trim step at 0.01 V
common mode came within 6 % of the one at 0.36 V (0.084 and 0.087 mV per code at tt, before the unit was
resized), and a decision at 1 mV took 0.85 ns at tt (scratch decks, schematic).
