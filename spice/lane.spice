* lane: the crislane transmit lane, parent of the leaf blocks (instances only; the bench supplies the cells).
* Pins as architecture.md lists them. vdd feeds the clock and digital path, vdda the regulator (and later the
* comparator and replica).
* Not built yet (issue 2 scope): lpdrv, calcmp, calrep. Their pins lp_en lp_p lp_m cal_en cal_sel cal_swap
* cal_az cmp_ck cmp_trim0..4 are inputs that nothing inside reads yet, and the outputs cmp_q, calp, caln are
* driven by nothing yet: a bench must tie them off. They are listed in signoff/pending.
.subckt lane vdd vdda vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11
+ w12 w13 w14 w15 wclk vsc0 vsc1 vsc2 vsc3 vsc4 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 hs_en
+ lp_en lp_p lp_m reg_en reg_ld cal_en cal_sel cal_swap cal_az cmp_ck cmp_trim0 cmp_trim1 cmp_trim2
+ cmp_trim3 cmp_trim4 cmp_q iref txp txm calp caln
* Clock phases: one input buffer each, then the internal phases c0..c7.
xcb0 ck0 c0 vdd vss clkbuf
xcb1 ck1 c1 vdd vss clkbuf
xcb2 ck2 c2 vdd vss clkbuf
xcb3 ck3 c3 vdd vss clkbuf
xcb4 ck4 c4 vdd vss clkbuf
xcb5 ck5 c5 vdd vss clkbuf
xcb6 ck6 c6 vdd vss clkbuf
xcb7 ck7 c7 vdd vss clkbuf
* Two more buffers on the ck3 and ck7 pins clock the aligner and ser2to1, so that each of c0..c7 drives exactly
* two pulse generator inputs (equal loads, skew <= 10 ps; doc/notes/clkbuf-skew.md).
xcb3a ck3 c3a vdd vss clkbuf
xcb7a ck7 c7a vdd vss clkbuf
* RTL 2:1 stage (kit cells) on CLK[7]: 16-bit word in, byte out, wclk = CLK[7]/2 out (R10: raw rstn).
xser c7a rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 b0 b1 b2 b3 b4 b5 b6 b7 wclk vdd
+ vss ser2to1
* Aligner: bits captured on CLK[3], bits 4-7 re-timed on CLK[7].
xal b0 b1 b2 b3 b4 b5 b6 b7 c3a c7a d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vdd vss
+ aligner
* Pulse generators: P_k = CLK[k] and not CLK[k+1], one UI from k UI.
xpg0 c0 c1 p0 vdd vss pulsegen
xpg1 c1 c2 p1 vdd vss pulsegen
xpg2 c2 c3 p2 vdd vss pulsegen
xpg3 c3 c4 p3 vdd vss pulsegen
xpg4 c4 c5 p4 vdd vss pulsegen
xpg5 c5 c6 p5 vdd vss pulsegen
xpg6 c6 c7 p6 vdd vss pulsegen
xpg7 c7 c0 p7 vdd vss pulsegen
* Pulse-AND 8:1 mux: bit i of the byte rides pulse (i+5) mod 8 (bits 0-3 on P5 P6 P7 P0, bits 4-7 on P1-P4).
xmux p0 p1 p2 p3 p4 p5 p6 p7 d3 d4 d5 d6 d7 d0 d1 d2 db3 db4 db5 db6 db7 db0 db1 db2 serp serm vdd
+ vss mux8
* Predrivers: one per half; codes pu/pd and hs_en gate every segment, the bases switch with the data (R1).
xpdp serp pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 hs_en gup0 gup1 gup2 gup3 gup4 gup5 gup6 gdp0
+ gdp1 gdp2 gdp3 gdp4 gdp5 vdd vss predrv
xpdm serm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 hs_en gum0 gum1 gum2 gum3 gum4 gum5 gum6 gdm0
+ gdm1 gdm2 gdm3 gdm4 gdm5 vdd vss predrv
* Segmented NMOS voltage-mode driver halves on the swing supply vs.
xdrvp gup0 gup1 gup2 gup3 gup4 gup5 gup6 gdp0 gdp1 gdp2 gdp3 gdp4 gdp5 vs txp vss slvs_drv
xdrvm gum0 gum1 gum2 gum3 gum4 gum5 gum6 gdm0 gdm1 gdm2 gdm3 gdm4 gdm5 vs txm vss slvs_drv
* Vs regulator: DAC reference from iref and the Vs code, amplifier, pass device, load-enable dummy.
xreg iref vsc0 vsc1 vsc2 vsc3 vsc4 reg_en reg_ld vs vdda vss vsreg
.ends lane
