.subckt vspass g vs ld cal en vdda vss

* ---------------- PASS ----------------
* 60 um in 12 fingers of 5 um: fingers wider than about 10 um shift the model's threshold. 2.6 mA at ff and
* 2.0 mA at ss with 0.77 V of gate drive. Minimum L for the least gate capacitance on vsamp's output node, whose
* pole sets the phase margin at code 0.
XMP vs g vdda vdda sg13_lv_pmos w=60u l=0.13u ng=12
XMPU g en vdda vdda sg13_lv_pmos w=1u l=0.13u
CWG g vss 15f $ * wire load estimate

* ---------------- DUMMY LOAD ----------------
* Section A (267.5 Ohm, on with ld) in parallel with section B (803 Ohm, on with ld while cal is low): 200.7 Ohm at
* typical. In CAL the replica's 800 Ohm replaces B. Each section is a chain of rppd at the kit's least length, whose
* contact heads carry none of the sheet's spread, and a short rsil chain. The rsil (+3100 ppm/K, 5.7 % of each
* section) cancels the heads' -950 ppm/K, which made the dummy 2.5 % lower at 105 C, where the loop is slowest,
* than at -40 C. The sheet leaves -6.2 % (bcs) to +7.4 % (wcs) against 200 Ohm. Typical sits 0.35 % high because a
* heavy dummy, always with bcs caps, costs more per percent than a light one (doc/notes/vs-handover-crossed.md).
* A: 16 x 12.84/0.5 um rppd and 5 x 7.9/2 um rsil, 0.14 and 0.23 mA/um at 1.8 mA (ff, code 31).
XRA1 vs a1 vss rppd w=12.84u l=0.5u
XRA2 a1 a2 vss rppd w=12.84u l=0.5u
XRA3 a2 a3 vss rppd w=12.84u l=0.5u
XRA4 a3 a4 vss rppd w=12.84u l=0.5u
XRA5 a4 a5 vss rppd w=12.84u l=0.5u
XRA6 a5 a6 vss rppd w=12.84u l=0.5u
XRA7 a6 a7 vss rppd w=12.84u l=0.5u
XRA8 a7 a8 vss rppd w=12.84u l=0.5u
XRA9 a8 a9 vss rppd w=12.84u l=0.5u
XRA10 a9 a10 vss rppd w=12.84u l=0.5u
XRA11 a10 a11 vss rppd w=12.84u l=0.5u
XRA12 a11 a12 vss rppd w=12.84u l=0.5u
XRA13 a12 a13 vss rppd w=12.84u l=0.5u
XRA14 a13 a14 vss rppd w=12.84u l=0.5u
XRA15 a14 a15 vss rppd w=12.84u l=0.5u
XRA16 a15 a16 vss rppd w=12.84u l=0.5u
XSA1 a16 a17 vss rsil w=7.9u l=2u
XSA2 a17 a18 vss rsil w=7.9u l=2u
XSA3 a18 a19 vss rsil w=7.9u l=2u
XSA4 a19 a20 vss rsil w=7.9u l=2u
XSA5 a20 da vss rsil w=7.9u l=2u
* 160 um in 32 fingers, about 4 Ohm: 1.5 % of the section, so the switch's own +30 % at ss adds 0.5 %.
XMNA da ld vss vss sg13_lv_nmos w=160u l=0.13u ng=32
* B: 16 x 4.29/0.5 um rppd and 4 x 2/2 um rsil.
XRB1 vs b1 vss rppd w=4.29u l=0.5u
XRB2 b1 b2 vss rppd w=4.29u l=0.5u
XRB3 b2 b3 vss rppd w=4.29u l=0.5u
XRB4 b3 b4 vss rppd w=4.29u l=0.5u
XRB5 b4 b5 vss rppd w=4.29u l=0.5u
XRB6 b5 b6 vss rppd w=4.29u l=0.5u
XRB7 b6 b7 vss rppd w=4.29u l=0.5u
XRB8 b7 b8 vss rppd w=4.29u l=0.5u
XRB9 b8 b9 vss rppd w=4.29u l=0.5u
XRB10 b9 b10 vss rppd w=4.29u l=0.5u
XRB11 b10 b11 vss rppd w=4.29u l=0.5u
XRB12 b11 b12 vss rppd w=4.29u l=0.5u
XRB13 b12 b13 vss rppd w=4.29u l=0.5u
XRB14 b13 b14 vss rppd w=4.29u l=0.5u
XRB15 b14 b15 vss rppd w=4.29u l=0.5u
XRB16 b15 b16 vss rppd w=4.29u l=0.5u
XSB1 b16 b17 vss rsil w=2u l=2u
XSB2 b17 b18 vss rsil w=2u l=2u
XSB3 b18 b19 vss rsil w=2u l=2u
XSB4 b19 db vss rsil w=2u l=2u
XMNB db gb vss vss sg13_lv_nmos w=48u l=0.13u ng=12

* gb = ld and not cal. Sized so that B turns off within about 30 ps of A, because a B still on beside the
* driver load pulls Vs down at the handover.
XILN ldb ld vss vss sg13_lv_nmos w=2u l=0.13u
XILP ldb ld vdda vdda sg13_lv_pmos w=4u l=0.13u
XNGN1 gb ldb vss vss sg13_lv_nmos w=4u l=0.13u
XNGN2 gb cal vss vss sg13_lv_nmos w=4u l=0.13u
XNGP1 gp ldb vdda vdda sg13_lv_pmos w=8u l=0.13u
XNGP2 gb cal gp vdda sg13_lv_pmos w=8u l=0.13u
CWB gb vss 5f $ * wire load estimate

* ---------------- DECOUPLING ----------------
* 62.5 pF as five 91.3 um squares of cap_cmim (1.5 fF/um2). The fifth square slows Vs at the handover, which takes
* 0.7 mV off ss and ss_bcs against four, and costs neither settling nor phase margin.
XC1 vs vss cap_cmim w=91.3u l=91.3u
XC2 vs vss cap_cmim w=91.3u l=91.3u
XC3 vs vss cap_cmim w=91.3u l=91.3u
XC4 vs vss cap_cmim w=91.3u l=91.3u
XC5 vs vss cap_cmim w=91.3u l=91.3u
.ends vspass
