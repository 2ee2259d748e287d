.subckt vspass g vs ld cal en vdda vss

* ---------------- PASS ----------------
* 60 um in 12 fingers of 5 um: fingers wider than about 10 um shift the model's threshold. 2.6 mA at ff and
* 2.0 mA at ss with 0.77 V of gate drive. Minimum L for the least gate capacitance on vsamp's output node, whose
* pole sets the phase margin at code 0.
XMP vs g vdda vdda sg13_lv_pmos w=60u l=0.13u ng=12
XMPU g en vdda vdda sg13_lv_pmos w=1u l=0.13u
CWG g vss 15f $ * wire load estimate

* ---------------- DUMMY LOAD ----------------
* Section A (266 Ohm, on with ld) in parallel with section B (796 Ohm, on with ld while cal is low): 199 Ohm at
* typical. In CAL the replica's 800 Ohm replaces B. Both are chains of rppd at the kit's least length, where the
* contact heads (negative temperature coefficient) take up part of the sheet's spread: +5.4 % at ss and -5.0 % at
* ff from typical, against +12 % and -11 % for one long rppd. Typical sits 0.5 % low so that the handover error is alike at ss, where
* the loop is slowest, and at ff (doc/notes/vs-handover-dummy.md).
* A: 16 x 12.24/0.5 um, 0.15 mA/um at 1.8 mA (ff, code 31).
XRA1 vs a1 vss rppd w=12.24u l=0.5u
XRA2 a1 a2 vss rppd w=12.24u l=0.5u
XRA3 a2 a3 vss rppd w=12.24u l=0.5u
XRA4 a3 a4 vss rppd w=12.24u l=0.5u
XRA5 a4 a5 vss rppd w=12.24u l=0.5u
XRA6 a5 a6 vss rppd w=12.24u l=0.5u
XRA7 a6 a7 vss rppd w=12.24u l=0.5u
XRA8 a7 a8 vss rppd w=12.24u l=0.5u
XRA9 a8 a9 vss rppd w=12.24u l=0.5u
XRA10 a9 a10 vss rppd w=12.24u l=0.5u
XRA11 a10 a11 vss rppd w=12.24u l=0.5u
XRA12 a11 a12 vss rppd w=12.24u l=0.5u
XRA13 a12 a13 vss rppd w=12.24u l=0.5u
XRA14 a13 a14 vss rppd w=12.24u l=0.5u
XRA15 a14 a15 vss rppd w=12.24u l=0.5u
XRA16 a15 da vss rppd w=12.24u l=0.5u
* 160 um in 32 fingers, about 4 Ohm: 1.5 % of the section, so the switch's own +30 % at ss adds 0.5 %.
XMNA da ld vss vss sg13_lv_nmos w=160u l=0.13u ng=32
* B: 16 x 4.08/0.5 um.
XRB1 vs b1 vss rppd w=4.08u l=0.5u
XRB2 b1 b2 vss rppd w=4.08u l=0.5u
XRB3 b2 b3 vss rppd w=4.08u l=0.5u
XRB4 b3 b4 vss rppd w=4.08u l=0.5u
XRB5 b4 b5 vss rppd w=4.08u l=0.5u
XRB6 b5 b6 vss rppd w=4.08u l=0.5u
XRB7 b6 b7 vss rppd w=4.08u l=0.5u
XRB8 b7 b8 vss rppd w=4.08u l=0.5u
XRB9 b8 b9 vss rppd w=4.08u l=0.5u
XRB10 b9 b10 vss rppd w=4.08u l=0.5u
XRB11 b10 b11 vss rppd w=4.08u l=0.5u
XRB12 b11 b12 vss rppd w=4.08u l=0.5u
XRB13 b12 b13 vss rppd w=4.08u l=0.5u
XRB14 b13 b14 vss rppd w=4.08u l=0.5u
XRB15 b14 b15 vss rppd w=4.08u l=0.5u
XRB16 b15 db vss rppd w=4.08u l=0.5u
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
* 50 pF as four 91.3 um squares of cap_cmim (1.5 fF/um2).
XC1 vs vss cap_cmim w=91.3u l=91.3u
XC2 vs vss cap_cmim w=91.3u l=91.3u
XC3 vs vss cap_cmim w=91.3u l=91.3u
XC4 vs vss cap_cmim w=91.3u l=91.3u
.ends vspass
