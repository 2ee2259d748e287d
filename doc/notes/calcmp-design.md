# calcmp: calibration comparator

The comparator decides the sign of v(inp) - v(inn) from the replica on every rising edge of ck and holds it on q
until the next one. A PMOS pair integrates its difference current onto two 0.34 pF capacitors (a, b) while ck is
high. An NMOS StrongARM latch takes a and b on its input gates and fires when they reach about 0.5 V, which is
early enough that the pair is still integrating. An SR latch behind two inverters holds the result while ck is
low. The pair's tail is a 0.85 mA current source switched by ck, with a 5 % copy left on while ck is low, so the
pair never leaves inversion and the inputs see a small kick at the edge.

The offset trim is a 7-bit current DAC. Each bit steers its current into a (bit low) or b (bit high), which adds
to the pair's difference current, so a code acts as an input voltage of 2 Iu / gm per step. The unit current
comes from a 1/64-width copy of the input pair whose gates sit about 33 mV apart, a fixed fraction of vdda from an
rppd divider. The difference of its drain currents is gm x 33 mV, so the step depends mainly on a resistor ratio
and stays inside its window at the crossed corners as well (doc/notes/cmp-trim-step-corners.md). q = 1 when
v(inp) - v(inn) + offset + (trim - 64) x step > 0, with trim the unsigned code on trim6..trim0.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | comparison inputs, 0 to 0.42 V common mode |
| ck | in | from the logic, up to 156.25 MHz; evaluates on the rising edge |
| trim0..trim6 | in | offset trim, unsigned, 64 the mid code, trim6 the MSB |
| q | out | decision, held between clock edges |
| vdda, vss | supply | |

## Results

The table below was run with the earlier trim reference (a PMOS diode on an rppd from vdda). With the pair-copy
reference the mean step is 0.1108, 0.1058 and 0.1216 mV at tt, ss and ff, the noise 75.9, 84.1 and 69.0 uV, the
decision time 0.97, 1.37 and 0.67 ns, and the idle current 139 uA at tt (cmp-trim-step-corners.md).

Bench calcmp, schematic with wire-load estimates, inputs through 12 kOhm onto 1 pF each, ck from a kit buffer:

| figure | tt | ss | ff |
|---|---|---|---|
| wrong decisions at +-1 mV (0.01, 0.36, 0.42 V; 3 in a row each) | 0 | 0 | 0 |
| offset at code 64, 0.36 V (mV) | 0.057 | 0.061 | 0.057 |
| mean trim step (mV) | 0.1158 | 0.1247 | 0.1165 |
| trim steps, least and largest (mV) | 0.115, 0.117 | 0.123, 0.129 | 0.107, 0.117 |
| non-monotonic steps | 0 | 0 | 0 |
| input noise, comparator alone (uV rms) | 76.0 | 84.5 | 69.0 |
| input noise with the kT/C of two 1 pF (uV rms) | 118.3 | 132.6 | 105.8 |
| decision time at 10 uV (ns) | 0.97 | 1.37 | 0.68 |
| bench CPU (s) | 99 | 98 | 92 |

The nominal offset is half a step, from the one unit by which b leads at code 64. The per-code steps come from
the seven bit weights measured by bisection, which assumes that the bits add. The sum of the weights agrees
with the span from code 0 to 127 within 0.01 mV at every corner.

Bench calcmp_mc (one mismatch sample a run, 30 samples, tt): offset from -2.05 to +2.48 mV, sigma 1.16 mV,
against a trim range of +-7.4 mV, with the earlier reference. With the pair-copy reference the same bench gives
-4.48 to +2.43 mV (sigma 1.59 mV). A control run with the earlier reference and an unconnected copy of the new
devices gave -4.47 to +2.43 mV, so the wider spread comes from the new random draws, not from the new circuit.

Other figures (scratch decks, tt, schematic):
- Supply: 121 uA with ck stopped, 418 uA on average at 156.25 MHz. There is no enable pin, so the idle current
  flows in every mode.
- Input capacitance 0.21 pF on each input while ck is low.
- Kick after a 1 mV decision at 0.36 V: the inputs rise by up to 0.2 V in common mode once both integration
  nodes reach the tail, and sit 34 mV low at the next edge. The difference is 42 uV larger at the next edge, in
  the direction of the decision just taken.
