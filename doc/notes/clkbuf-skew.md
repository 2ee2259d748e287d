# clkbuf: unequal phase loads gave 15 ps of skew

**Failure.** With the aligner flops and ser2to1 on the phase buffers themselves (CK3: 8 dff clock pins, about
42 fF; CK7: 4 dff plus the 25 fF ser2to1 estimate), CK3 and CK7 arrived 14.3 and 15.5 ps after the other phases
at tt (skew_ps = 15.5, limit 10), and the pulses that end or start on them were off by up to 22.6 ps
(pulse_width_err_ps = 22.6, limit 15). Run: the serpath bench at tt as it then was, on the schematic (clkbuf 2/4
then 8/16 um), from a scratch configuration that is not kept.

**Cause.** The buffer's output edge is slope-limited: a scratch load deck, not kept (one clkbuf, 50 fF added), gave
0.35 ps/fF, and doubling the output stage (16/32 um) only brought that to about 0.25 ps/fF while adding about
0.26 mW over eight phases (budget 0.5 mW). Dummy loads would need 8 dff clock pins on each of six phases
(48 dummies; by estimate, not simulated, about 0.15 mW more).

**Fix.** Equal loads by topology: every phase buffer drives only its two pulsegen inputs, and the aligner and
ser2to1 clocks come from two more clkbuf instances on the ck3 and ck7 pins (the pin then sees two buffer inputs,
about 5 fF, 0.3 ps with 50 Ohm). The buffer was made smaller (1.5/3 then 6/12 um). After the fix,
`signoff sim signoff/crislane.toml serpath --corner tt` (and ss, ff) on the schematic gives skew_ps = 0.67 / 0.54 /
0.54 and pulse_width_err_ps = 1.17 / 2.52 / 0.69 (tt / ss / ff). The lane parent must instance the two extra
buffers.
