# calloop: the pull-down at ss lands 2 LSB from the model

## Failure

Row calloop_code failed at ss in the clean-clone sign-off run of d084f04 (schematic). At Vs code 12 the loop on
transistors stored pull-down 26, the real logic on the model of the corner stored 24, and the replica's DC balance
is 25. The pull-ups and the other corners stayed within 1 LSB. In the run of ba944c5, before the replica carried
its wiring resistors (commit a0a3526), the same pull-down read 23 on transistors, 22 on the model and 22 at the DC
balance.

The fix is in doc/notes/calloop-kick-sources.md: the kick term below came from the unlike source networks of
the two inputs, and the direct side is now a copy of the divider. The analysis below is of the design before it.

## What was measured

Every transistor figure below is schematic, ss, 105 C, at Vs code 12 (205.76 mV under the CAL load). Errors are
given as inp - inn at the comparator. A positive error makes the pull-down SAR keep a bit, so it raises the code.

### Where the balance sits

From the run's replica tables at 205.76 mV:

| code | d, half off | d, half on | step to the next code |
|---|---|---|---|
| 24 | +0.292 mV | +0.134 mV | 0.310 mV |
| 25 | -0.018 mV | -0.166 mV | 0.290 mV |
| 26 | -0.308 mV | -0.446 mV | 0.271 mV |

The balance lies at code 24.94, in the middle of code 25. The SAR's last bit is taken at 25, and the half decision
at 24.5 or 25.5. An error above +0.166 mV therefore stores 26, and one below -0.134 mV stores 24. In the ba944c5
run the balance lay at 22.2, with 0.36 mV a code, and the loop needed +0.115 mV to store 23 but -0.264 mV to store
21. XRWD raised the pull-down codes to where a code is worth fewer mV and put the balance in the middle of a code,
so the room below it halved.

### Transistor loop

The run's calloop deck was rerun to 900 ns in a scratch folder with inp, inn and the replica's source nodes saved
(schematic). It made the same decisions as the run.

- Just before each clock edge inp - inn agrees with the table. It reads -0.166 mV at 25.5. At the second and third
  decision on code 25, 12.8 ns after the one before, it reads -0.13 and -0.15 mV, because the previous decision
  still leaves about -0.12 mV.
- During the integration window the inputs' common mode rises from 52 mV to 212 mV, and inp - inn rises from
  -0.17 mV to +1.2 mV. src_caln, which feeds inp through XRTN, follows the kick by about 1.5 mV more than tap_pd, which
  feeds inn from the divider.
- In the auto-zero both inputs sit on src_caln, and the difference stays within 0.4 mV of zero through the window.

To express the kick as an input-referred error, a scratch deck of calrep and calcmp was run with Vs from a source
at 205.756 mV, pull-up code 32, trim 62 and the comparator clocked at the loop's cadence. A source in series with
inp was bisected until q flipped on the last of three or four decisions. The error is the flip voltage's negative
less the table's d, and an LSB is the step at that code.

| comparison | clock period | q flips at | error | error, LSB |
|---|---|---|---|---|
| auto-zero, inputs shorted | 12.8 ns | +24.7 uV | -0.025 mV | -0.09 |
| auto-zero, inputs shorted | 25.6 ns | +21.0 uV | -0.021 mV | -0.07 |
| pull-down 24.5 | 12.8 ns | -242.4 uV | +0.108 mV | +0.35 |
| pull-down 25 | 12.8 ns | -90.1 uV | +0.108 mV | +0.37 |
| pull-down 25.5 | 12.8 ns | +56.9 uV | +0.109 mV | +0.38 |
| pull-down 26 | 12.8 ns | +199.0 uV | +0.109 mV | +0.40 |
| pull-down 25.5 | 25.6 ns | -64.7 uV | +0.230 mV | +0.79 |

At 12.8 ns the error does not depend on the code. Against the auto-zero, the pull-down comparison gains +0.13 mV of
kick when the previous decision was 12.8 ns earlier and +0.25 mV when it was 25.6 ns earlier, because the previous
decision's residue takes back about 0.12 mV at the shorter spacing. The half decision and the first repeat of each
bit come 25.6 ns after the previous decision. So the loop kept 25 on its last bit and then found 25.5 still too
resistive by 0.064 mV, and stored 26.

The two auto-zero switches on inn (XMAZD and XMAZU) are only a small part of it. In a copy of calrep with two
matching 4 um dummies from inp to tap_pd and src_calp, gates at vss, the same bisections gave:

| comparison | clock period | as drawn | with dummies on inp |
|---|---|---|---|
| auto-zero, inputs shorted | 12.8 ns | -0.025 mV | -0.138 mV |
| pull-down 25.5 | 12.8 ns | +0.109 mV | -0.068 mV |
| pull-down 25.5 | 25.6 ns | +0.230 mV | +0.058 mV |

The dummies move the comparator's offset in both settings, and the loop's auto-zero would take most of that back
with one more trim step. Against the auto-zero, the kick falls only from +0.25 to +0.20 mV at 25.6 ns and from
+0.13 to +0.07 mV at 12.8 ns. The rest comes from the two source networks, src_caln behind XRTN and tap_pd in the
divider, which have the same resistance but answer the integration's charge differently.

The auto-zero is not the cause on this side. The loop read q = 0 at trim 62 and q = 1 at 63. The rounding step
alternates 62 and 63 over two decisions and moves up only if both read 0, so a noiseless comparator always keeps
the lower trim. At 62 the residue is -0.025 mV.

### Vs during the search

The run's worst Vs error, +5.96 mV, falls on the Vs-present check with the pull-down at code 0 (510.8 ns), not in
the SAR. At codes 24 to 26 Vs lay 0.02 to 0.6 mV below its DC value. From the tables, d at 25.5 moves 0.38 uV per
mV of Vs, so even the worst reading is worth under 3 uV (0.01 LSB).

### Model

The model's calibration was repeated with the run's lane_model.vvp and parameter file and a calibration trace
(model, seed 1 as in the run). Its comparator has +0.053 mV of offset and a 0.105 mV trim step, so trim 63 or 64
would leave -0.052 or +0.053 mV. With 0.134 mV rms of noise a decision, the auto-zero's last bit at 63 read 1, 0,
1, and the trim stayed at 62, which leaves -0.157 mV (-0.54 LSB). The last bit at 25 then saw -0.30, +0.05 and
-0.08 mV and read 0, and the half decision at 24.5 saw -0.099 mV (+0.134 mV of table, -0.157 mV of residue,
-0.076 mV of noise), so the model stored 24.

The same run over other seeds (model, ss):

| run | seeds | trim 62 | trim 63 | trim 64 | pull-down one below DC | at DC | one above DC |
|---|---|---|---|---|---|---|---|
| d084f04 (DC 25) | 1 to 200 | 25 | 132 | 38 | 56 | 140 | 4 |
| ba944c5 (DC 22) | 1 to 100 | 13 | 60 | 25 | 2 | 91 | 7 |

The other 5 seeds of d084f04 kept trim 60 or 61, and 2 of ba944c5 kept 61. Of the d084f04 seeds that kept trim 62,
14 of 25 stored 24. Seed 1 keeps trim 62 at tt, ss and ff in the d084f04 run and at ss in the ba944c5 run, because
every corner starts the auto-zero on the same first draws. The reference therefore carries -0.16 to -0.18 mV at
every corner. At tt and ff the room below the balance is larger, and seed 1 still stores the code that 97 and 98 of
100 seeds store.

The late answers of the comparator model (commit 839b5ac) changed no decision. The run's model made 946 decisions,
21 late and none missed, the slowest 1.56 ns against about 5.4 ns to the capture.

## Cause

Two errors of opposite sign, each under a code, now add to more than a code:

- The transistor comparator takes the kick of its own integration unevenly in the pull-down comparison and evenly
  in the auto-zero. This leaves +0.23 mV (0.79 LSB) on the half decision, and the loop stores one above the DC
  balance at every corner (16 against 15 at tt, 11 against 10 at ff, 26 against 25 at ss).
- The model reference is a single noise draw. Seed 1 leaves its auto-zero one trim low (-0.157 mV, 0.54 LSB), and
  at ss that is more than the 0.134 mV of room below the balance.

Before the wiring resistors the balance sat near the top of code 22, and the same two errors gave 23 and 22.

## Candidate fixes

| fix | effect | cost |
|---|---|---|
| The bench runs the model's reference calibration with cmp_noise_uv set to 0 in its copy of the parameter file, as the loop's transient has no noise either | The model keeps trim 63 at every corner. Codes from the run's model without noise: ss pull-down 25, pull-up 17 and 34, tt and ff as in the run, so every distance is 1 LSB or less | One line in benches/calloop.py and no CPU. The row then no longer carries the model's noise, which the driver bench's ten seeds still cover |
| The reference is the code most seeds store | 25 at ss from 140 of 200 seeds, and the run's own codes at tt and ff | 0.4 CPU-s a seed, about 10 s for 25 seeds at a corner |
| A kick term in the comparator model, measured per comparison type by a bisection like the one above | The model follows the loop's +0.23 mV, and the row then compares like with like | A new calcmp or calrep measurement (about 2.5 CPU-min a corner and a comparison type), one more model parameter and its test |
| calrep gives src_caln and tap_pd (and src_calp and tap_pu) source networks that answer the kick alike, or calcmp keeps the kick off its inputs | Removes the +0.13 to +0.25 mV, and the loop's codes move onto the DC balance. Dummy switches on inp alone remove only 0.06 mV of it | A design change not yet found, then calrep, calcmp and calloop again at three corners (about 8 min each), and a new look at the settling and kickback figures |

The noise-free reference is the most promising. It compares a noiseless transient with a noiseless model, and it
removes the dependence on which seed the auto-zero draws. At ss the model then keeps 25 with 0.082 mV to spare
(trim 63 leaves -0.052 mV against 0.134 mV of room). The transistor loop stays 1 LSB above the DC balance at every
corner, so the kick is still worth removing in the replica.

Runs: the run's calloop deck cut to 900 ns, the bisection decks of calrep and calcmp, and `vvp` of the run's
lane_model.vvp with `+seed=N`, `+trace` and a copy of its parameter file, all in a scratch folder at ss, and the
model runs also at tt and ff (schematic for ngspice, model for vvp). The ngspice decks take 1.2 to 3.5 min each, a
model run 0.4 s.
