* slvs_drv: one half of the segmented NMOS voltage-mode SLVS driver (the lane places one on txp, one on txm).
*
*   vs --[pull-up: NMOS units, binary 1..32 on gpu0..gpu5 + base on gpu6]-- x --[rppd Rs]-- pad
*   x  --[pull-down: NMOS units, binary 1..16 on gpd0..gpd4 + base on gpd5]-- vss
*
* Gates swing 0..VDD from predrv. In HS the loop is vs -> 50 Ohm pull-up -> 100 Ohm far end -> 50 Ohm pull-down
* -> vss, so a high pad sits at 3/4 Vs and a low pad at 1/4 Vs, with I = Vs/200 (0.25 mA at 50 mV, 2.25 mA at 450 mV).
* The pull-up's overdrive is VDD - Vx - VTH(body) with x at 3/4 Vs + I Rs, so its resistance rises with Vs; the
* pull-down's gate sees the full VDD at a Vds of tens of mV and hardly moves.
*
* Sizing (benches/drvcodes.py --table at tt, ss, ff and the crossed corners; doc/notes/drv-series-rppd.md and
* doc/notes/drv-pullup-range.md have the derivation):
* - Rs, one rppd of about 35 Ohm (70 % of 50 Ohm, more than the 40 % first planned). Across the locked corners and
*   Vs codes the pull-up's needed width spans about 7.8x (ff/50 mV: Vgs 1.22 V; ss/450 mV: Vgs 0.70 V with body
*   effect), and 11.5x when ss devices meet 1.14 V at -40 C with wcs passives (Rs is highest there, about 38 Ohm).
*   Six bits with the needed codes kept in 4..59 and half an LSB <= 1.5 Ohm allow a span of only about
*   1 + 165 / Rtr (Rtr = 50 Ohm - Rs): 6.3 at Rs = 20 Ohm, 12 at Rs = 35 Ohm. Rs also flattens the pull-down
*   against Vds: trimmed once at Vs code 12 it stays within 0.7 Ohm of 50 Ohm over codes 0..31.
* - Rs at the kit's minimum length, 0.5 um: about 43 % of an rppd this short is its contact heads, whose temperature
*   coefficient (-950 ppm/K) opposes the sheet's wcs/bcs spread at the ss (105 C) and ff (-40 C) corners, so Rs moves
*   about +-5 % over the corners instead of +-12 % at 1 um length (doc/notes/drv-rppd-heads.md). The 1/4-scale
*   replica must keep the same length (width / 4) to keep this.
* - L = 0.13 um everywhere: switches in triode, the least gate charge per Siemens.
* - Body of every NMOS at vss (p-substrate); the pull-up's body effect is part of the span above.
* - Every unit is one kit device of ng=1; a bit of weight 2^k is m=2^k such units, so the drawn block holds
*   63 + 1 pull-up, 31 + 3 pull-down and 1 resistor devices: 99 <= 150 (bench drvsize).
.subckt slvs_drv gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 vs pad vss

* Pull-up: unit 6 um. The needed code runs from 5 (ff, 50 mV) to 41 (ss, 450 mV) and reaches 59 at ss, 1.14 V,
* -40 C, wcs (450 mV), so every supply and temperature in range has a code. Half an LSB is at most 1.5 Ohm at the
* locked corners (ff at low Vs, where the fewest units are on).
XPU0 vs gpu0 x vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPU1 vs gpu1 x vss sg13_lv_nmos w=6u l=0.13u ng=1 m=2
XPU2 vs gpu2 x vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4
XPU3 vs gpu3 x vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8
XPU4 vs gpu4 x vss sg13_lv_nmos w=6u l=0.13u ng=1 m=16
XPU5 vs gpu5 x vss sg13_lv_nmos w=6u l=0.13u ng=1 m=32
* Pull-up base: half a unit. A base of b units allows a span of (b + 59) / (b + 4); the half unit keeps the ff code
* at 5 with the wider units and code 0 a finite resistance.
XPUB vs gpu6 x vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* Pull-down: unit 2.6 um. At the trim point (Vs code 12, 205 mV) the needed code is 10 at ff and 22 at ss of 0..31
* (>= 9 LSB from either rail), half an LSB <= 0.7 Ohm.
XPD0 x gpd0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPD1 x gpd1 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=2
XPD2 x gpd2 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=4
XPD3 x gpd3 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=8
XPD4 x gpd4 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=16
* Pull-down base: three units, which moves the needed codes from 12..23 to 10..22, centred in 0..31.
XPDB x gpd5 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3

* Series resistor: rppd 5.7 um x 0.5 um, about 35 Ohm at tt with its heads; 5.7 um carries the 2.25 mA of Vs code 31
* at 0.4 mA/um, against the kit's 1.2 mA/um for rppd (row rppd_density of signoff/slvs_drv.toml).
XRS x pad vss rppd w=5.7u l=0.5u
.ends slvs_drv
