# calrep: leakage from vs with en low at ff_hot

## Failure
Bench calrep reads off_na = 93.8 nA at the ff_hot crossing (ff, 1.14 V, 105 C, bcs passives), against the 20 nA
design margin of row rep_off. The other crossings read 0.14 to 2.61 nA, and ss_cold gives no figures.

```
signoff sim benches/crossed.toml calrep --corner ff_hot -j 1 --samples 0 --out build/crossed/calrep-ff_hot
```

## Cause
We took the bench's own en-low operating point (Vs code 27, 398.4 mV, all code pins low, schematic, ff_hot header
of that run) and printed the channel current of every device that connects to vs or to a node driven from it.
Junction and gate currents are tens of pA a device. Every path is the subthreshold current of an off NMOS at Vgs =
0 or slightly below, which at ff and 105 C is about 1 nA per um of width at L 0.13 um.

| path from vs | devices | current |
|---|---|---|
| pull-up unit stacks | 64 four-stacks of 4.55 um, gates at vss | 40.1 nA |
| pull-up half unit | one eight-stack | 0.3 nA |
| pull-up divider switch | XMDU, 40 um, between the divider and caln | 34.5 nA |
| input selects from tap_pu | XMP2 and XMN4, 4 um each, into inputs held at vss | 18.8 nA |
| total | | 93.8 nA |

With en low, calp and caln float at 40 mV, where the inflow above equals the outflow: 16.8 nA through the
pull-down unit stacks, 37.1 nA through the pull-down divider switch XMDD and 20.7 nA through the other input
selects into the inputs, which XMZP and XMZN hold at vss. The slow devices at the same temperature (ss_bcs) leak
about 36 times less, which is why only ff_hot misses.

## Attempt 1: stack the switches
XMDU as two 80 um devices in series and XMP2 and XMN4 as two 8 um devices in series, so the on resistances stay as
drawn. The same operating point gives 89.0 nA (XMDU 27.6 nA, each input select 8.8 nA). At 105 C a stack of two
leaks about half as much as one device of the same width, and the doubled width takes that back.

## Attempt 2: longer switches
Single NMOS at ff_hot with drain 0.36 V, source 0.04 V and gate at vss (leakage), and with gate at 1.14 V and
1 mV across (on resistance), width scaled with length:

| W / L (um) | leakage | on resistance |
|---|---|---|
| 40 / 0.13 | 32.7 nA | 20.1 Ohm |
| 80 / 0.26 | 293 nA | 16.6 Ohm |
| 120 / 0.4 | 639 nA | 16.0 Ohm |
| 160 / 0.5 | 922 nA | 14.6 Ohm |

The kit's NMOS leaks least at minimum length, so every longer switch leaks more for the same on resistance. We
did not put a longer switch into the cell.

## Attempt 3: narrow the divider switches and release the inputs
XMDU and XMDD at 10 um instead of 40 um give 66.7 nA. Also leaving the comparator inputs free with en low (XMZP
and XMZN held off) gives 33.1 nA, with calp and caln at 59 mV and the inputs at 71 mV. What remains is mostly the
pull-up unit stacks. Neither change was kept: a 10 um switch has four times the resistance and spread of the 40 um
one (13-20 Ohm over the corners), which the divider legs are not trimmed for, so the comparison voltages move, and
the free inputs leave the comparator with no defined state while the replica is off.

## Result
The row is not met at ff_hot, and spice/calrep.spice is unchanged. As a bound, we removed every divider switch,
input select and the az switch from a scratch copy: the same operating point still draws 21.7 nA, with calp and
caln at 65 mV, where the pull-up unit stacks leak as much as the pull-down stacks. No change to the enable and
switch devices can therefore reach 20 nA. The unit gates are already at vss, the lowest level the cell has.
Raising calp and caln while en is low would cut the pull-up stacks' current, but only by feeding the pull-down
stacks from vdda, which moves the leakage to another supply rather than removing it. The options left are fewer or
narrower pull-up units, which belong to the units, or a row limit that states the ff_hot figure.
