# modelcmp: the comparison on 36 shared bits

Seen: bench modelcmp ran the corner's whole transistor lane deck (127 compared bits) after the model, and the lane
part took about 620 CPU-s a corner, so modelcmp cost about 2,490 CPU-s of the 10,000 budget over tt, ss and ff in
the last sign-off run. A deck cut to 48 compared bits made the bench fail at every corner, because the eye
measure of model/run.py aligns its decisions with PRBS7 over a whole period and refused a shorter window.

Cause: the model and the transistor lane were compared on different bits. The model's eye is taken over its
446-bit burst and the transistor eye over one PRBS7 period, so a shorter transistor window had no matching
model figure.

Fix: both sides are now judged on the same PRBS7 indices.

- benches/lane.py deck() takes the number of compared bits (default 127, the lane bench's deck is unchanged
  text for text), and modelcmp runs it with 36.
- run.shared_eye() finds the lag on the window's own bits. It needs at least 32 bits, where two lags differ in
  at least 10 bits, and fails unless the next lag misses more than twice as many decisions as the best one.
  It can restrict the judged bits to given PRBS7 indices, every one of which must occur in the window.
- modelcmp takes the transistor eye over its 36 bits and the model eye over every bit of the model's burst with
  one of those indices. Both runs send the same PRBS7, so each judged bit has the same preceding bits on both
  sides. eye_err_pct compares these two eyes. The model's own eye_mv and eye_ui over whole periods are printed as
  before.
- The first compared bit is PRBS7 index 119 at tt and ff and 118 at ss. The window therefore holds the seven ones
  (indices 0..6), the six zeros (7..12) and the lone one after them, and the bench fails if any of indices 0..13
  is missing.

The first run of the short deck failed: lane.check_wclk asks for five wclk rises and the 29.4 ns deck holds four.
modelcmp now checks that wclk rises just after each of the four CLK[7] edges at which the deck launches a word.

The budget's transistor column keeps Vs and the CLK[3]-to-pad latency over the 36 bits. The power is left to
bench lane, because these bits hold 15 or 16 transitions where a whole period holds 64 in 127.

## Result

`signoff sim signoff/crislane.toml modelcmp --corner C` (schematic, this machine shared with other runs). Eyes
are in mV, and the model's shared-bit eye counts 113 bits, the 36 indices at every place in its burst.

| corner | PRBS7 indices | transistor eye | model eye, shared bits | eye_err_pct | model eye, 446 bits | lane CPU-s | bench CPU-s |
|---|---|---|---|---|---|---|---|
| tt | 119..126, 0..27 | 272.72 | 271.63 | 0.40 | 268.66 | 290.9 | 520.0 |
| ss | 118..126, 0..26 | 269.36 | 270.32 | 0.35 | 267.36 | 263.0 | 470.9 |
| ff | 119..126, 0..27 | 277.76 | 274.83 | 1.05 | 271.83 | 299.5 | 522.6 |

Every eye is open with no errors, at 0.925 to 0.95 UI. The lane part fell from about 620 to 260-300 CPU-s a
corner (an earlier run at ss read 286.1), and modelcmp from about 830 to 470-523 CPU-s.

`signoff sim signoff/crislane.toml lane --corner tt` gave the lane bench's figures unchanged on its whole 127-bit
deck: 270.46 mV, 0.94 UI, no errors, 1.425 ns and 2.334 pJ a bit, in 700.3 CPU-s. At tt the 36 bits read 2.3 mV
more than the whole period, so the worst bit of the period lies outside them. The model's eye shows the same
(271.63 mV on the shared bits against 268.66 mV over its burst).

The comparison now runs in bench lane over its 127 compared bits.
