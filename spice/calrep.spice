* calrep: 1/4-scale calibration replica of one slvs_drv pull-up and pull-down path, with the comparison dividers
.subckt calrep vs pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 half en sel swap az calp caln inp inn vdda vss

* ---- REPLICA PATHS ----
* Every replica unit is four of the driver's own units in series (6 um or 2.6 um, L 0.13 um), a quarter of
* the conductance with the driver's device width. Units drawn at a quarter width instead carry 9-24 % less than a
* quarter of the current, varying with Vs and corner, which would leave the driver 1.4-4.6 Ohm low after
* calibration (doc/notes/calrep-narrow-units.md).
* Bit k is m = 2^k stacks, the bases are one stack of the driver's 3 um half unit (pull-up) and three unit
* stacks (pull-down) as in slvs_drv.
* Pull-up path: vs - units - xu - Rw' - Rs' - calp
XPU0_1 vs gpu0 pu0_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPU0_2 pu0_s1 gpu0 pu0_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPU0_3 pu0_s2 gpu0 pu0_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPU0_4 pu0_s3 gpu0 xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPU1_1 vs gpu1 pu1_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=2
XPU1_2 pu1_s1 gpu1 pu1_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=2
XPU1_3 pu1_s2 gpu1 pu1_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=2
XPU1_4 pu1_s3 gpu1 xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=2
XPU2_1 vs gpu2 pu2_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4
XPU2_2 pu2_s1 gpu2 pu2_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4
XPU2_3 pu2_s2 gpu2 pu2_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4
XPU2_4 pu2_s3 gpu2 xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4
XPU3_1 vs gpu3 pu3_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8
XPU3_2 pu3_s1 gpu3 pu3_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8
XPU3_3 pu3_s2 gpu3 pu3_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8
XPU3_4 pu3_s3 gpu3 xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8
XPU4_1 vs gpu4 pu4_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=16
XPU4_2 pu4_s1 gpu4 pu4_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=16
XPU4_3 pu4_s2 gpu4 pu4_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=16
XPU4_4 pu4_s3 gpu4 xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=16
XPU5_1 vs gpu5 pu5_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=32
XPU5_2 pu5_s1 gpu5 pu5_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=32
XPU5_3 pu5_s2 gpu5 pu5_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=32
XPU5_4 pu5_s3 gpu5 xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=32
* base, on while en
XPUB_1 vs gon pub_s1 vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XPUB_2 pub_s1 gon pub_s2 vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XPUB_3 pub_s2 gon pub_s3 vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XPUB_4 pub_s3 gon xu vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* half unit: eight in series, on while half is high, so the last SAR decision compares at code + 1/2
XPUH_1 vs ghalf puh_s1 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_2 puh_s1 ghalf puh_s2 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_3 puh_s2 ghalf puh_s3 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_4 puh_s3 ghalf puh_s4 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_5 puh_s4 ghalf puh_s5 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_6 puh_s5 ghalf puh_s6 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_7 puh_s6 ghalf puh_s7 vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XPUH_8 puh_s7 ghalf xu vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
* Rw': four times the drawn driver's wiring from vs to the pad, 0.84 Ohm at pull-up code 24 (metal and vias, and
* the rppd heads' contacts beyond the model's), so the trim to 200 Ohm also covers it (doc/notes/calrep-wiring.md).
* rsil, because its +3100 ppm/K follows the metal's, 10 um wide so its heads are a quarter of it, 3.36 Ohm at tt.
XRWU xu rwu vss rsil w=10u l=3.555u
* Rs': four of the driver's 5.7 x 0.5 um rppd in series, so the contact heads keep their share of the resistance
* and their corner and temperature behaviour (doc/notes/drv-rppd-heads.md)
XRSU1 rwu rsu1 vss rppd w=5.7u l=0.5u
XRSU2 rsu1 rsu2 vss rppd w=5.7u l=0.5u
XRSU3 rsu2 rsu3 vss rppd w=5.7u l=0.5u
XRSU4 rsu3 calp vss rppd w=5.7u l=0.5u

* Pull-down path: caln - Rs' - Rw' - xd - units - vss
XRSD1 caln rsd1 vss rppd w=5.7u l=0.5u
XRSD2 rsd1 rsd2 vss rppd w=5.7u l=0.5u
XRSD3 rsd2 rsd3 vss rppd w=5.7u l=0.5u
XRSD4 rsd3 rwd vss rppd w=5.7u l=0.5u
* Rw': four times the driver's wiring from the pad to vss, 0.95 Ohm at pull-down code 20, 3.80 Ohm at tt
XRWD rwd xd vss rsil w=10u l=4.19u
XPD0_1 xd gpd0 pd0_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPD0_2 pd0_s1 gpd0 pd0_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPD0_3 pd0_s2 gpd0 pd0_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPD0_4 pd0_s3 gpd0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPD1_1 xd gpd1 pd1_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=2
XPD1_2 pd1_s1 gpd1 pd1_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=2
XPD1_3 pd1_s2 gpd1 pd1_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=2
XPD1_4 pd1_s3 gpd1 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=2
XPD2_1 xd gpd2 pd2_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=4
XPD2_2 pd2_s1 gpd2 pd2_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=4
XPD2_3 pd2_s2 gpd2 pd2_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=4
XPD2_4 pd2_s3 gpd2 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=4
XPD3_1 xd gpd3 pd3_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=8
XPD3_2 pd3_s1 gpd3 pd3_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=8
XPD3_3 pd3_s2 gpd3 pd3_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=8
XPD3_4 pd3_s3 gpd3 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=8
XPD4_1 xd gpd4 pd4_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=16
XPD4_2 pd4_s1 gpd4 pd4_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=16
XPD4_3 pd4_s2 gpd4 pd4_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=16
XPD4_4 pd4_s3 gpd4 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=16
* base
XPDB_1 xd gon pdb_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3
XPDB_2 pdb_s1 gon pdb_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3
XPDB_3 pdb_s2 gon pdb_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3
XPDB_4 pdb_s3 gon vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3
* half unit
XPDH_1 xd ghalf pdh_s1 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_2 pdh_s1 ghalf pdh_s2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_3 pdh_s2 ghalf pdh_s3 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_4 pdh_s3 ghalf pdh_s4 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_5 pdh_s4 ghalf pdh_s5 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_6 pdh_s5 ghalf pdh_s6 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_7 pdh_s6 ghalf pdh_s7 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XPDH_8 pdh_s7 ghalf vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1

* ---- UNIT GATES ----
* NAND2 and inverter to vdda, so an enabled gate sits at the supply as the predriver holds it in HS. Each stack
* loads its gate with about 34 fF (pull-up) or 17 fF (pull-down), and the inverters grow with the bit so the gate
* edges stay well inside the comparator inputs' time constant (bit 5 carries 1.1 pF).
* pull-up bits
XGU0A_N1 npu0 pu0 gu0a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU0A_N2 gu0a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU0A_P1 npu0 pu0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU0A_P2 npu0 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU0I_N gpu0 npu0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU0I_P gpu0 npu0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGU1A_N1 npu1 pu1 gu1a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU1A_N2 gu1a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU1A_P1 npu1 pu1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU1A_P2 npu1 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU1I_N gpu1 npu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU1I_P gpu1 npu1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGU2A_N1 npu2 pu2 gu2a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU2A_N2 gu2a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU2A_P1 npu2 pu2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU2A_P2 npu2 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU2I_N gpu2 npu2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGU2I_P gpu2 npu2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XGU3A_N1 npu3 pu3 gu3a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU3A_N2 gu3a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGU3A_P1 npu3 pu3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU3A_P2 npu3 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGU3I_N gpu3 npu3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XGU3I_P gpu3 npu3 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XGU4A_N1 npu4 pu4 gu4a_m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGU4A_N2 gu4a_m1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGU4A_P1 npu4 pu4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGU4A_P2 npu4 en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGU4I_N gpu4 npu4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XGU4I_P gpu4 npu4 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XGU5A_N1 npu5 pu5 gu5a_m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGU5A_N2 gu5a_m1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGU5A_P1 npu5 pu5 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGU5A_P2 npu5 en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGU5I_N gpu5 npu5 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XGU5I_P gpu5 npu5 vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 m=1


* pull-down bits
XGD0A_N1 npd0 pd0 gd0a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD0A_N2 gd0a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD0A_P1 npd0 pd0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD0A_P2 npd0 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD0I_N gpd0 npd0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD0I_P gpd0 npd0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGD1A_N1 npd1 pd1 gd1a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD1A_N2 gd1a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD1A_P1 npd1 pd1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD1A_P2 npd1 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD1I_N gpd1 npd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD1I_P gpd1 npd1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGD2A_N1 npd2 pd2 gd2a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD2A_N2 gd2a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD2A_P1 npd2 pd2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD2A_P2 npd2 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD2I_N gpd2 npd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD2I_P gpd2 npd2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGD3A_N1 npd3 pd3 gd3a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD3A_N2 gd3a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD3A_P1 npd3 pd3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD3A_P2 npd3 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD3I_N gpd3 npd3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGD3I_P gpd3 npd3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XGD4A_N1 npd4 pd4 gd4a_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD4A_N2 gd4a_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGD4A_P1 npd4 pd4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD4A_P2 npd4 en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGD4I_N gpd4 npd4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XGD4I_P gpd4 npd4 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* bases and half unit
XGEN1_N enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGEN1_P enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGEN2_N gon enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGEN2_P gon enb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XGHA_N1 nhalf half gha_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGHA_N2 gha_m1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGHA_P1 nhalf half vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGHA_P2 nhalf en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGHI_N ghalf nhalf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGHI_P ghalf nhalf vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ---- DIVIDERS ----
* Units of rppd 2 x 30.7 um, about 4 kOhm. The divider switch sits at the low end of the leg that carries it, and
* that leg's resistor is 15.5 Ohm short (30.58 um) so switch and resistor add up to one unit at tt. The 40 um
* switch spreads 13-20 Ohm over the corners, which moves a comparison by well under 0.1 Ohm.
* Pull-down: tap_pd = calp / 3, on while sel is low. The divider loads only calp, so the current in Rref is the
* pull-down path's current and the comparison does not depend on the divider.
XRDD1 calp dd1 vss rppd w=2u l=30.7u
XRDD2 dd1 tap_pd vss rppd w=2u l=30.7u
XRDD3 tap_pd dd3 vss rppd w=2u l=30.58u
XMDD dd3 g_divd vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
* Pull-up: tap_pu = caln + 2/3 (vs - caln), on while sel is high. Its current bypasses Rpu' and Rref, so the
* comparison does not depend on it.
XRDU1 vs tap_pu vss rppd w=2u l=30.7u
XRDU2 tap_pu du2 vss rppd w=2u l=30.7u
XRDU3 du2 du3 vss rppd w=2u l=30.58u
XMDU du3 g_divu caln vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
* calp and caln reach the comparator through a copy of the other input's divider: two units to one end and one
* unit with a 40 um switch to the other, both ends on calp or caln. The copy has the divider's spread capacitance
* and switch junction, so the comparator's integration kick moves both inputs alike. A single 2.667 kOhm resistor
* let the direct input follow the kick further, 0.11-0.23 mV on the pull-down comparison and -0.13 to -0.23 mV on
* the pull-up one (ss), where the auto-zero, both inputs on one source, saw none of it
* (doc/notes/calloop-kick-sources.md). Units here are 29.17 um (29.05 um with the switch), 5 % short of the
* divider's, because calp and caln themselves add 150 Ohm at the balance (200 Ohm of path against 600 Ohm through
* Rref and the other path), of which a divider tap sees only a ninth: 2.534 kOhm plus 150 Ohm meets the tap's
* 2.667 kOhm plus 17 Ohm, so the residue of a kick also decays alike on both inputs. The switches stay on; no DC
* current flows in a loop whose ends share a node.
XRTP1 calp src_calp vss rppd w=2u l=29.17u
XRTP2 src_calp tp2 vss rppd w=2u l=29.17u
XRTP3 tp2 tp3 vss rppd w=2u l=29.05u
XMTP tp3 vdda calp vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XRTN1 caln tn1 vss rppd w=2u l=29.17u
XRTN2 tn1 src_caln vss rppd w=2u l=29.17u
XRTN3 src_caln tn3 vss rppd w=2u l=29.05u
XMTN tn3 vdda caln vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1

* ---- INPUT SELECT ----
* sel low: inp = caln, inn = calp / 3. sel high: inp = tap_pu, inn = calp. swap exchanges them. While az is high
* inn leaves its source and is shorted to inp, so both sit at the comparison's common mode.
* select decode, minimum size: these change only between comparisons
XGSEL_N selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGSEL_P selb sel vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGSWP_N swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGSWP_P swapb swap vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGPCALNA_N1 np_caln en gpcalna_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALNA_N2 gpcalna_m1 selb gpcalna_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALNA_N3 gpcalna_m2 swapb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALNA_P1 np_caln en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPCALNA_P2 np_caln selb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPCALNA_P3 np_caln swapb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPCALNI_N p_caln np_caln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALNI_P p_caln np_caln vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGPTAPUA_N1 np_tapu en gptapua_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUA_N2 gptapua_m1 sel gptapua_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUA_N3 gptapua_m2 swapb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUA_P1 np_tapu en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUA_P2 np_tapu sel vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUA_P3 np_tapu swapb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUI_N p_tapu np_tapu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPUI_P p_tapu np_tapu vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGPTAPDA_N1 np_tapd en gptapda_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDA_N2 gptapda_m1 selb gptapda_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDA_N3 gptapda_m2 swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDA_P1 np_tapd en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDA_P2 np_tapd selb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDA_P3 np_tapd swap vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDI_N p_tapd np_tapd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPTAPDI_P p_tapd np_tapd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGPCALPA_N1 np_calp en gpcalpa_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALPA_N2 gpcalpa_m1 sel gpcalpa_m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALPA_N3 gpcalpa_m2 swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALPA_P1 np_calp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPCALPA_P2 np_calp sel vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPCALPA_P3 np_calp swap vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGPCALPI_N p_calp np_calp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGPCALPI_P p_calp np_calp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* inn selects, off while az is high
XGNTAPD_N1 n_tapd np_caln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNTAPD_N2 n_tapd az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNTAPD_P1 n_tapd np_caln gntapd_m1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNTAPD_P2 gntapd_m1 az vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNCALP_N1 n_calp np_tapu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNCALP_N2 n_calp az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNCALP_P1 n_calp np_tapu gncalp_m1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNCALP_P2 gncalp_m1 az vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNCALN_N1 n_caln np_tapd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNCALN_N2 n_caln az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNCALN_P1 n_caln np_tapd gncaln_m1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNCALN_P2 gncaln_m1 az vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNTAPU_N1 n_tapu np_calp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNTAPU_N2 n_tapu az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGNTAPU_P1 n_tapu np_calp gntapu_m1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGNTAPU_P2 gntapu_m1 az vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* az short and divider switches
XGAZA_N1 ng_az en gaza_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZA_N2 gaza_m1 az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZA_P1 ng_az en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGAZA_P2 ng_az az vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGAZI_N g_az ng_az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZI_P g_az ng_az vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGDIVD_N1 g_divd np_caln gdivd_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGDIVD_N2 gdivd_m1 np_tapd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGDIVD_P1 g_divd np_caln vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGDIVD_P2 g_divd np_tapd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGDIVU_N1 g_divu np_tapu gdivu_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGDIVU_N2 gdivu_m1 np_calp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGDIVU_P1 g_divu np_tapu vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGDIVU_P2 g_divu np_calp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* az source switches, on with az and inp's own select only, so a swapped selection keeps the plain short
XGAZDA_N1 ng_azd az gazda_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZDA_N2 gazda_m1 p_caln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZDA_P1 ng_azd az vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGAZDA_P2 ng_azd p_caln vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGAZDI_N g_azd ng_azd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZDI_P g_azd ng_azd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGAZUA_N1 ng_azu az gazua_m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZUA_N2 gazua_m1 p_tapu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZUA_P1 ng_azu az vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGAZUA_P2 ng_azu p_tapu vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGAZUI_N g_azu ng_azu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGAZUI_P g_azu ng_azu vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* switches: 4 um, about 300 Ohm at tt in series with the 2.667 kOhm source
XMP1 inp p_caln src_caln vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 inp p_tapu tap_pu vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP3 inp p_tapd tap_pd vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP4 inp p_calp src_calp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMN1 inn n_tapd tap_pd vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMN2 inn n_calp src_calp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMN3 inn n_caln src_caln vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMN4 inn n_tapu tap_pu vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMAZ inp g_az inn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* While az is high inn also takes its own switch to inp's source node, the same 4 um as inp's select. Fed only
* through the short, inn lagged inp by the 300 Ohm under the comparator's integration current, and the auto-zero
* stored 1.3 mV of that lag as offset (doc/notes/calloop-kickback.md).
XMAZD inn g_azd src_caln vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMAZU inn g_azu tap_pu vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* both inputs held at vss while en is low
XMZP inp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMZN inn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* 1 pF of cap_cmim on each input (25.8 um squares at 1.5 fF/um2) for the kT/C noise
XCP inp vss cap_cmim w=25.8u l=25.8u
XCN inn vss cap_cmim w=25.8u l=25.8u

* ---- WIRE LOADS ----
CWU0 gpu0 vss 10f $ * wire load estimate
CWU1 gpu1 vss 12f $ * wire load estimate
CWU2 gpu2 vss 16f $ * wire load estimate
CWU3 gpu3 vss 24f $ * wire load estimate
CWU4 gpu4 vss 40f $ * wire load estimate
CWU5 gpu5 vss 72f $ * wire load estimate
CWD0 gpd0 vss 10f $ * wire load estimate
CWD1 gpd1 vss 12f $ * wire load estimate
CWD2 gpd2 vss 16f $ * wire load estimate
CWD3 gpd3 vss 24f $ * wire load estimate
CWD4 gpd4 vss 40f $ * wire load estimate
CWON gon vss 20f $ * wire load estimate
CWHF ghalf vss 20f $ * wire load estimate
CWXU xu vss 40f $ * wire load estimate
CWXD xd vss 30f $ * wire load estimate
CWCP calp vss 20f $ * wire load estimate
CWCN caln vss 20f $ * wire load estimate
CWIP inp vss 10f $ * wire load estimate
CWIN inn vss 10f $ * wire load estimate
.ends calrep
