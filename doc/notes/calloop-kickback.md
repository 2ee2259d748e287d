# calloop: comparator kickback moves the calibrated codes

## Failure
With zcal closing the loop on the transistor replica and comparator, the codes miss the replica's own DC balance.
At tt, Vs codes 12 and 27, the loop found pull-down 16 against 14, pull-up 11 against 12 at Vs code 12 and
22 against 23 at Vs code 27. The pull-down misses by 2 LSB, over the 1 LSB the calibration is held to. The driver
stays inside 45 to 55 Ohm at these codes (pull-down 48.3 Ohm, pull-up 51.3 and 50.4 Ohm).

Runs: the calloop deck of benches/calloop.py in a scratch folder, tt, schematic, Vs codes 12 and 27,
`.options klu`, tran with a 1 ns maximum step. The reference codes and resistances come from
benches/calrep.characterise and the bench's own driver deck in the same folder. The bench itself gave the same
codes at tt and misses of up to 3 LSB at ss and ff. At Vs code 0, where the pull-up comparison moves only about
0.2 mV per LSB, the misses grow to 6-10 LSB and the pull-up falls to 42.8-44.7 Ohm (doc/notes/calloop-results.md).

## Cause
Every decision of the StrongARM kicks both inputs. In the loop the common mode of inp and inn is about 245 mV
3 ns after a decision, against 51 mV for the pull-down comparison at Vs code 12. The replica brings it back
through about 3 kOhm onto 1 pF, so two wclk later a few percent of the kick is still there. The residue is not
the same on both inputs, and it differs between the auto-zero and the SAR.

- While the auto-zero runs (inputs shorted through the az switch, one comparison every 2 wclk), inp - inn sits
  at +2.6 mV just before every clock edge after the first one, and at 0 mV before the first one. The first
  decision at trim 64 came out 0, and every later one at 64 came out 1.
- In the replica SARs the inputs recover on separate 3 kOhm paths, and SETTLE is 2 wclk, so the residue seen at
  each decision depends on the codes and answers before it.
- The decisions sit on top of this fast transient, so they are sensitive to the integration accuracy. With
  ngspice's usual trtol of 7 in place of the trtol of 1 it sets for XSPICE devices, the third auto-zero decision
  flipped and the stored trim moved by 16 steps (pull-up 20 at Vs code 27, pull-down 17). The same deck with a
  20 ps maximum step and trtol 1 gave the same decisions as the 1 ns step over the first 49 wclk.

## Fix
The bench keeps trtol at 1 and runs the lane's register defaults. The codes stay off by up to 2 LSB until the
kickback or its residue is reduced. This needs a change in calcmp, calrep or zcal. Any of these would help:

- calcmp: keep the regeneration off the inputs (input switches opened at the decision, or a preamplifier ahead
  of the 256 um pair).
- zcal: give the auto-zero comparisons the same SETTLE wait and cadence as the replica comparisons, so that both
  see the same residue and the trim cancels it.
- calrep: more input capacitance, at the cost of a longer SETTLE.
