# mux8: outputs crossed at 0.14-0.58 V and took 330 ps at ss

**Failure.** First mux: ratioed nodes with the pmos load only, restored by three inverters per side with a
low-threshold first inverter. A data change pulls one node down fast while the other node rises only on the
load current (84 uA at ss into ~25 fF), so one output switched well before the other: serp/serm crossed at
0.34-0.55 V (tt), 0.35-0.58 V (ss), 0.14-0.37 V (ff, vdd 1.26 V); pulse to crossing 232 ps (tt), 332 ps (ss).
In the first serpath runs the bit-0 crossing fell outside the bench's window and the measure failed.
Run: a scratch deck that is not kept, eight clkbuf and pulsegen driving mux8 with ideal data, 30 fF on each
output, each corner, schematic.

**Cause.** The released node's rise is set by the small static load current; more load current costs static
power (budget 0.5 mW), and wider stacks to keep the low level add the same proportion of node capacitance.

**Fix.** A pmos on each node gated by the other node (cross-coupled, DCVSL style, 0.9 um): it conducts only
while the other node is low, so the static current and the ratioed low level are unchanged, and it lifts the
released node as the other falls; each output is then the opposite node buffered by two inverters (one stage
fewer). Same deck: crossing at 36-56 % of vdd over tt/ss/ff, pulse to crossing 196/280/142 ps, rise and fall
delays within 1.1 ps, data-dependent spread 6/10/4 ps, mux power 0.33/0.26/0.44 mW. The bench's crossing
window now runs from the P5 rising edge to one UI later. `signoff sim signoff/crislane.toml serpath --corner tt`
(and ss, ff) on the schematic: bit_errors = 0 of 96, serp/serm crossing at 0.515-0.588 / 0.465-0.536 / 0.672-0.743 V
(43-49 / 41-47 / 53-59 % of vdd), mux_swing_low_mv = 143 / 180 / 170, p_mux_mw = 0.302 / 0.232 / 0.409.
