.subckt lane vdd vdda vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11
+ w12 w13 w14 w15 wclk vsc0 vsc1 vsc2 vsc3 vsc4 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 hs_en
+ lp_en lp_p lp_m reg_en reg_ld cal_en cal_sel cal_swap cal_az cal_half cmp_ck cmp_trim0 cmp_trim1
+ cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6 cmp_q iref txp txm calp caln

* CLOCK BUFFERS
xcb0 ck0 c0 vdd vss clkbuf
xcb1 ck1 c1 vdd vss clkbuf
xcb2 ck2 c2 vdd vss clkbuf
xcb3 ck3 c3 vdd vss clkbuf
xcb4 ck4 c4 vdd vss clkbuf
xcb5 ck5 c5 vdd vss clkbuf
xcb6 ck6 c6 vdd vss clkbuf
xcb7 ck7 c7 vdd vss clkbuf
* The aligner and ser2to1 have buffers of their own on ck3 and ck7, so that each of c0..c7 drives exactly two
* pulse generator inputs and the phases stay within 10 ps of each other (doc/notes/clkbuf-skew.md).
xcb3a ck3 c3a vdd vss clkbuf
xcb7a ck7 c7a vdd vss clkbuf

* WORD TO BYTE
* ser2to1 takes the raw rstn and synchronises it to CLK[7] itself, because wclk must run before the logic leaves
* reset.
xser c7a rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 b0 b1 b2 b3 b4 b5 b6 b7 wclk vdd
+ vss ser2to1

* ALIGNER
xal b0 b1 b2 b3 b4 b5 b6 b7 c3a c7a d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vdd vss
+ aligner

* PULSE GENERATORS
xpg0 c0 c1 p0 vdd vss pulsegen
xpg1 c1 c2 p1 vdd vss pulsegen
xpg2 c2 c3 p2 vdd vss pulsegen
xpg3 c3 c4 p3 vdd vss pulsegen
xpg4 c4 c5 p4 vdd vss pulsegen
xpg5 c5 c6 p5 vdd vss pulsegen
xpg6 c6 c7 p6 vdd vss pulsegen
xpg7 c7 c0 p7 vdd vss pulsegen

* SERIALISER
* Bit i of the byte rides pulse (i + 5) mod 8, two UI after the CLK[3] (bits 0-3) or CLK[7] (bits 4-7) edge on
* which the aligner launches it.
xmux p0 p1 p2 p3 p4 p5 p6 p7 d3 d4 d5 d6 d7 d0 d1 d2 db3 db4 db5 db6 db7 db0 db1 db2 serp serm vdd
+ vss mux8

* PREDRIVERS
xpdp serp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 hs_en gup0 gup1 gup2 gup3 gup4 gup5 gup6 gdp0
+ gdp1 gdp2 gdp3 gdp4 gdp5 vdd vss predrv
xpdm serm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 hs_en gum0 gum1 gum2 gum3 gum4 gum5 gum6 gdm0
+ gdm1 gdm2 gdm3 gdm4 gdm5 vdd vss predrv

* DRIVER
xdrvp gup0 gup1 gup2 gup3 gup4 gup5 gup6 gdp0 gdp1 gdp2 gdp3 gdp4 gdp5 vs txp vss slvs_drv
xdrvm gum0 gum1 gum2 gum3 gum4 gum5 gum6 gdm0 gdm1 gdm2 gdm3 gdm4 gdm5 vs txm vss slvs_drv

* LP DRIVERS
xlpp lp_p lp_en txp vdd vss lpdrv
xlpm lp_m lp_en txm vdd vss lpdrv

* VS REGULATOR
xreg iref vsc0 vsc1 vsc2 vsc3 vsc4 reg_en reg_ld cal_en vs vdda vss vsreg

* CALIBRATION
* The replica takes the driver's own codes, and the reference resistor sits outside the lane between calp and
* caln.
xrep vs pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 cal_half cal_en cal_sel cal_swap cal_az calp caln cmp_inp
+ cmp_inn vdda vss calrep
xcmp cmp_inp cmp_inn cmp_ck cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6 cmp_q vdda
+ vss calcmp
.ends lane
