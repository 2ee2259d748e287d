# Porting crislane to the next process

The lane splits into parts that carry over as they are, parts that are regenerated from their sources, and analog
blocks whose sizes follow a few device parameters. We list them in that order, then the order in which we would
re-simulate.

## What carries over

- The logic (rtl/): sequencer, calibration, registers, PRBS7, framing and byte alignment. It counts word clocks and
  never waits on an analog block, so only the register defaults that are times (VS_WAIT, LP_WAIT, HS_LEN, LP_LEN,
  WAKE) follow the new word clock and the new Vs settling.
- The real-number model (model/) and its parameter file. Every parameter is measured by the benches at the corner,
  so the model follows the new blocks without edits.
- The benches, the sign-off configurations and the channel bench. Limits are the specification's and do not move.
- ser2to1 is regenerated from its RTL by `make ser2to1` with the new kit's cells.

## Sizes that follow device parameters

| block | size | follows |
|---|---|---|
| slvs_drv pull-up | unit width, bit count, half-unit base | the span of the needed width over corners, supply and temperature, set by VDD - 3/4 Vs - VTH with body effect at the slow, cold, low-supply corner and the fast one at Vs code 0 |
| slvs_drv series rppd | share of the 50 Ohm (70 % here), minimum length | the span a 6-bit code can cover is about 1 + 165 / (50 - Rs) with the codes kept 4 LSB from either rail; the contact heads' temperature coefficient against the sheet's spread |
| slvs_drv pull-down | unit width, three-unit base | the on-resistance at full VDD and tens of mV of Vds; trimmed once at Vs code 12 |
| calrep | stacks of four driver units, Rs' of four driver rppd | kept as stacks of the driver's own devices, so the replica matches the driver at every bias; a unit drawn at a quarter width did not |
| calcmp | PMOS input pair, trim unit current | the common-mode range 0 to 0.42 V at the slow corner needs a PMOS threshold well below VDD - 0.42 V; the trim step follows the pair's gm through a scaled copy |
| vsreg | pass PMOS, dummy sections, decoupling | 2.25 mA at 450 mV with the least headroom at the slow corner; the dummy equals the driver loop (200 Ohm) in rppd at minimum length |
| lpdrv | series rppd, output devices | the edge is about 2.2 RC of the driver and the line (22 pF for 15 cm), so the rppd's spread sets the spread of the edges |
| predrv | inverter chain | 50 ps edges into the driver's gate load at the new UI |
| clkbuf, pulsegen, mux8, dff | device sizes | the UI: pulse width and flop clock-to-output against 400 ps |

The swing range is the one figure that may have to move with the supply. At 1.2 V the pull-up's overdrive leaves
no room above 450 mV, where the published 1.8 V design reached 650 mV.

## Re-simulate first

1. The driver's code table (`signoff sim signoff/crislane.toml drvtable`) at tt, ss and ff and at the crossed
   corners (`make crossed`): every needed code 4 LSB from either rail, the pull-down's drift within 2 Ohm.
2. The replica against the driver (bench calrep) and the comparator (bench calcmp): the replica's code within one
   LSB of the driver's, the comparator's common-mode range and trim step.
3. The regulator (benches vsdac, vsstep, vsgain): endpoints, settling and the handover.
4. The serial path (bench serpath) at the new UI.
5. The whole lane (`make lane`), then the model benches, calloop and the faults.
6. The drawn driver: its Magic script places the kit's own generators, so the generator names, the layer stack and
   the current-density rules are the parts to change (doc/design.md, Driver layout).
