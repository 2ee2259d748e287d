# calcmp: trim step outside its window at the crossed corners

## Failure
The mean trim step (row cmp_trim_step, 0.094 to 0.13 mV) read 0.116, 0.125 and 0.117 mV at tt, ss and ff, but
0.0881 mV at ss_cold, 0.1660 mV at ff_hot and 0.1440 mV at ss_bcs (doc/notes/crossed-corners.md, runs of
`signoff sim benches/crossed.toml calcmp --corner CROSSING -j 1 --samples 0`, schematic).

## Cause
One code moves the threshold by 2 Iu / gm. The unit current Iu copied a PMOS diode fed through 290 kOhm of rppd
from vdda, so it rose with the supply, with a fast threshold, with the bcs sheet and with temperature. The pair's
gm barely moves over the same corners: in a transient of the first attempt's cell, with a at 0.25 V, it was
9.85 mS at ss_cold and 9.90 mS at ff_hot, while the step differed by a factor of 1.9 between those crossings.

## Approach
Every attempt replaces the resistor reference with a copy of the pair: two PMOS of one finger (4 um, L 0.2 um,
1/64 of the pair) with their bodies on their shared source, a tail copied from pb, and gates set 33 mV apart by
an rppd divider from vdda. The difference of the two drain currents, taken through NMOS mirrors, feeds the trim
diode, so Iu follows gm x dV and the step 2 Iu / gm depends on dV, a resistor ratio of vdda. The trim units,
their switches and the pair are unchanged.

Figures in the attempts come from bisections of the thresholds at codes 0 and 127 (0.36 V common mode, 10
steps), made with benches/calcmp.py's own fixture on a scratch copy of the cell, with each corner's models
loaded as signoff loads them. On the old cell they agree with bench calcmp within 0.2 uV at tt, ss_cold and ff_hot.

## Attempt 1: pair copy, old trim diode
Tail copy 13 uA (5 um), dV 22 mV, the 2.4 um trim diode kept.

| tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| 0.1277 | 0.1188 | 0.1464 | 0.1080 | 0.1543 | 0.1307 | 0.1390 | 0.1238 | 0.1331 |

Still 0.108 to 0.154 mV. The difference current was 2.2 uA at both ss_cold and ff_hot, but a unit carried 0.193
of the diode's current at ss_cold and 0.209 at ff_hot, against 1/6 by width. A 0.4 um unit and a 2.4 um diode do
not share their narrow-width threshold shift, and the difference moves with the corner.

## Attempt 2: trim diode of six units
The diode is six 0.4 x 4 um units in parallel, so it shares the units' geometry.

| tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|
| 0.1090 | 0.1075 | 0.1164 | 0.0945 | 0.1282 | 0.1179 | 0.1100 | 0.1056 | 0.1134 |

Within the window, but ss_cold is 0.5 % above its floor. The rest of the spread is not in the copy's DC gm: the
step still rises from cold to hot (ss_cold to ss, 14 %) and from wcs to bcs passives (ss to ss_bcs, 10 %). The
pair integrates for only 0.45 to 0.9 ns from the clock edge, and the capacitor corner and the tail's turn-on
shape the mean gm in that window.

## Attempt 3: tail copy and dV
The ratio of the ff_hot step to the ss_cold step, with dV held: 1.40 with a 21 uA tail copy (8 um), 1.36 with
13 uA (5 um), 1.31 with 8 uA (3 um). We kept the 3 um copy, below the pair's current density, and raised dV to
33 mV (divider 441.8, 15.5 and 120 um of 0.5 um rppd) to centre the spread in the window.

Bench calcmp on the final cell, `signoff sim signoff/crislane.toml calcmp --corner tt|ss|ff -j 1` and
`signoff sim benches/crossed.toml calcmp --corner CROSSING -j 1 --samples 0`, schematic:

| figure | tt | ss | ff | ss_cold | ff_hot | ss_bcs | ff_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|---|
| cmp_trim_step_mv | 0.1108 | 0.1058 | 0.1216 | 0.0975 | 0.1257 | 0.1157 | 0.1150 | 0.1072 | 0.1152 |
| least step (mV) | 0.1089 | 0.1030 | 0.1167 | 0.0957 | 0.1187 | 0.1152 | 0.1089 | 0.0991 | 0.1108 |
| largest step (mV) | 0.1113 | 0.1074 | 0.1270 | 0.0996 | 0.1270 | 0.1191 | 0.1152 | 0.1094 | 0.1172 |
| cmp_trim_nonmono | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_cm_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_noise_uv | 75.9 | 84.1 | 69.0 | 54.8 | 97.5 | 83.9 | 67.9 | 75.4 | 75.9 |
| cmp_tdec_ns | 0.97 | 1.37 | 0.67 | 1.54 | 0.84 | 1.29 | 0.74 | 1.01 | 0.93 |
| bench CPU (s) | 118 | 122 | 167 | 105 | 100 | 121 | 114 | 115 | 118 |

Every corner and crossing is inside 0.094 to 0.13 mV, with 3.7 % to spare at ss_cold and 3.4 % at ff_hot.
These runs had the reference in the bias section. After it moved next to the trim, tt and ff gave the same
figures to the last digit (CPU 112 and 148 s).

## Offset samples
Bench calcmp_mc (`signoff sim signoff/crislane.toml calcmp_mc --corner tt -j 1`, 30 samples, schematic) gives
offsets from -4.48 to +2.43 mV (sigma 1.59 mV) with the reference placed between the SR latch and the trim, and
-2.41 to +3.79 mV (sigma 1.74 mV) with it in the bias section, against -2.05 to +2.48 mV before. A sample's draws
follow the order of the devices in the netlist, so adding devices redraws the whole set. The old resistor
reference with an unconnected copy of the new devices in the same place gave -4.47 to +2.43 mV (sigma 1.59 mV,
scratch configuration with the same bench), so the wider spread comes from the draws and not from the new
reference. The trim covers 64 x 0.0975 = 6.2 mV either side at ss_cold, the smallest step.

## Cost
The idle supply current rose from 121 to 139 uA (operating point, tt, ck low), mostly in the tail copy
(8.4 uA) and its mirror branches. The trim range at tt is now 64 x 0.111 = 7.1 mV either side.

At ff every operating point of the bench now goes through gmin stepping, which raised its CPU from 92 to
148-167 s. The bench's fixture gives no nodeset for the new nodes. In a copy of the bench's bisection deck at ff
(one operating point and one 2.6 ns transient), nodesets on xd.tr, xd.d1, xd.d2, xd.e and xd.pt removed the gmin
stepping and cut the run from 1.83 to 1.11 CPU-s. A nodeset of 0.7 V on xd.tr alone also removed it.
