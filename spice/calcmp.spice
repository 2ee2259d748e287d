.subckt calcmp inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdda vss

* CLOCK
* ckb is NAND(ck2, open), so the tail turns off and a and b reset as soon as the latch has decided, and the pair
* stops drawing charge from the inputs for the rest of the high phase.
xc1n ck1 ck vss vss sg13_lv_nmos w=1u l=0.13u              $ small: the pin is driven by a logic cell
xc1p ck1 ck vdda vdda sg13_lv_pmos w=2u l=0.13u
xc2n ck2 ck1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2        $ ck2 drives the four latch resets and ckb's NAND
xc2p ck2 ck1 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2
xc3n ckb ck2 ckm vss sg13_lv_nmos w=8u l=0.13u ng=4        $ stacked, so twice an inverter's 4 um
xc4n ckm open vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xc3p ckb ck2 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4      $ ckb drives 96 um of tail switch and 16 um of resets
xc4p ckb open vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
xo3n open xb vss vss sg13_lv_nmos w=2u l=0.13u             $ open = NOR(xb, yb): high until one side has fallen
xo4n open yb vss vss sg13_lv_nmos w=2u l=0.13u
xo3p open xb om vdda sg13_lv_pmos w=2u l=0.13u
xo4p om yb vdda vdda sg13_lv_pmos w=2u l=0.13u

* BIAS
xmb pb pb vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2          $ about 20 uA; the tail copies it 40:1
xrb pb vss vss rppd w=1u l=115u                            $ 30 kOhm

* INTEGRATOR
* xmk keeps the pair in inversion while ck is low, so the tail node moves about 0.2 V at the clock edge instead of
* collapsing to the input level. With a fully switched tail the inputs were kicked by 0.16 V at the edge.
xmt ts pb vdda vdda sg13_lv_pmos w=320u l=0.5u ng=64       $ 0.85 mA while ck is high (tt): 0.56 ns window
xms t ckb ts vdda sg13_lv_pmos w=96u l=0.13u ng=24         $ 35 mV drop, so the source keeps 0.24 V at 0.42 V in, ss
xmk t pb vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4          $ 5 % of the tail, on while ck is low
* The pair is 0.2 um long because at 0.13 um the kit's 2 nm length mismatch alone gave 1.6 mV of offset per
* device. Its body is on the tail node for the lowest threshold at 0.42 V in.
xm1 a inp t t sg13_lv_pmos w=256u l=0.2u ng=64            $ gm 7.1 mS (tt), 5.3 mS (ss): under 85 uV of noise
xm2 b inn t t sg13_lv_pmos w=256u l=0.2u ng=64
xca a vss cap_cmim w=15u l=15u                             $ 0.34 pF: integration window against noise
xcb b vss cap_cmim w=15u l=15u
xr1 a ckb vss vss sg13_lv_nmos w=8u l=0.13u ng=4           $ sinks the trickle and trim currents at under 10 mV
xr2 b ckb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* LATCH
* An NMOS StrongARM on the integration nodes. It fires when a and b reach about 0.5 V, early in the integration,
* so the trim current keeps its weight at every input common mode.
xm7 xp a vss vss sg13_lv_nmos w=12u l=0.3u ng=4            $ 3.6 um2: its 2 mV threshold sigma is 0.55 mV at the input
xm8 yp b vss vss sg13_lv_nmos w=12u l=0.3u ng=4
xm9 x y xp vss sg13_lv_nmos w=3u l=0.2u ng=2               $ 0.04 mV at the input per mV of threshold
xm10 y x yp vss sg13_lv_nmos w=3u l=0.2u ng=2
xm11 x y vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2
xm12 y x vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2
xr3 x ck2 vdda vdda sg13_lv_pmos w=1u l=0.13u
xr4 y ck2 vdda vdda sg13_lv_pmos w=1u l=0.13u
xr5 xp ck2 vdda vdda sg13_lv_pmos w=1u l=0.13u
xr6 yp ck2 vdda vdda sg13_lv_pmos w=1u l=0.13u

* SR LATCH
* Inverters keep the latch's state-dependent gate load off x and y.
xo1n xb x vss vss sg13_lv_nmos w=0.5u l=0.13u
xo1p xb x vdda vdda sg13_lv_pmos w=1u l=0.13u
xo2n yb y vss vss sg13_lv_nmos w=0.5u l=0.13u
xo2p yb y vdda vdda sg13_lv_pmos w=1u l=0.13u
xs1n s1 xb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1m s1 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1p s1 s2 s1x vdda sg13_lv_pmos w=1.5u l=0.13u            $ stacked PMOS of a NOR, 3x the NMOS
xs1q s1x xb vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xs2n s2 yb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2m s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p s2 s1 s2x vdda sg13_lv_pmos w=1.5u l=0.13u
xs2q s2x yb vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xqn q s2 vss vss sg13_lv_nmos w=1u l=0.13u                 $ drives the logic's input flop
xqp q s2 vdda vdda sg13_lv_pmos w=2u l=0.13u

* TRIM REFERENCE
* A 1/64-width copy of the pair, driven by a fixed fraction of vdda, sets the unit current to gm x dV, so the step
* (2 Iu / gm) follows the pair's gm over process and temperature.
xqt tr pb vdda vdda sg13_lv_pmos w=3u l=0.5u               $ 8 uA, the best of 8, 13 and 21 uA for tracking
xq1 d1 g1 tr tr sg13_lv_pmos w=4u l=0.2u                   $ the pair's finger and length
xq2 d2 g2 tr tr sg13_lv_pmos w=4u l=0.2u
xna d1 d1 vss vss sg13_lv_nmos w=4u l=1u                   $ 1 um mirrors, so I1 - I2 survives their mismatch
xnc pt d1 vss vss sg13_lv_nmos w=4u l=1u                   $ sinks I1 from pt
xnb d2 d2 vss vss sg13_lv_nmos w=4u l=1u
xnd e d2 vss vss sg13_lv_nmos w=4u l=1u
xpe e e vdda vdda sg13_lv_pmos w=4u l=1u
xpf pt e vdda vdda sg13_lv_pmos w=4u l=1u                  $ returns I2, so xmbt carries I1 - I2
xmbt pt pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=6          $ six units, so the mirror ratio holds at every corner
xrg1 vdda g2 vss rppd w=0.5u l=441.8u                      $ g1 at 0.2 vdda keeps q1, q2 and xqt saturated
xrg2 g2 g1 vss rppd w=0.5u l=15.5u                         $ dV 33 mV at tt, a fixed fraction of vdda
xrg3 g1 vss vss rppd w=0.5u l=120u

* TRIM
* Binary-weighted currents steered into a (bit low) or b (bit high). A current adds to the pair's own difference
* current, so one code moves the threshold by 2 Iu / gm. Sources, switches and their capacitance scale with the
* bit weight.
* Both switch gates of a bit are driven by inverters sized with its weight. With the pin on one gate and a
* minimum inverter on the other, the MSB's gate bounced during integration and its step was 0.8 LSB short.
xti0n tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xti0p tb0 trim0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xtp0n tp0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtp0p tp0 tb0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xti1n tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xti1p tb1 trim1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xtp1n tp1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtp1p tp1 tb1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xti2n tb2 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xti2p tb2 trim2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xtp2n tp2 tb2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xtp2p tp2 tb2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xti3n tb3 trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xti3p tb3 trim3 vdda vdda sg13_lv_pmos w=2.4u l=0.13u
xtp3n tp3 tb3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xtp3p tp3 tb3 vdda vdda sg13_lv_pmos w=2.4u l=0.13u
xti4n tb4 trim4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xti4p tb4 trim4 vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=4
xtp4n tp4 tb4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xtp4p tp4 tb4 vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=4
xti5n tb5 trim5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4
xti5p tb5 trim5 vdda vdda sg13_lv_pmos w=9.6u l=0.13u ng=8
xtp5n tp5 tb5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4
xtp5p tp5 tb5 vdda vdda sg13_lv_pmos w=9.6u l=0.13u ng=8
xti6n tb6 trim6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xti6p tb6 trim6 vdda vdda sg13_lv_pmos w=19.2u l=0.13u ng=16
xtp6n tp6 tb6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8
xtp6p tp6 tb6 vdda vdda sg13_lv_pmos w=19.2u l=0.13u ng=16
xu0 i0 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=1           $ 0.39 uA (tt), long for matching
xsa0 a tp0 i0 vdda sg13_lv_pmos w=0.15u l=0.13u m=1
xsb0 b tb0 i0 vdda sg13_lv_pmos w=0.15u l=0.13u m=1
xu1 i1 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=2
xsa1 a tp1 i1 vdda sg13_lv_pmos w=0.15u l=0.13u m=2
xsb1 b tb1 i1 vdda sg13_lv_pmos w=0.15u l=0.13u m=2
xu2 i2 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=4
xsa2 a tp2 i2 vdda sg13_lv_pmos w=0.15u l=0.13u m=4
xsb2 b tb2 i2 vdda sg13_lv_pmos w=0.15u l=0.13u m=4
xu3 i3 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=8
xsa3 a tp3 i3 vdda sg13_lv_pmos w=0.15u l=0.13u m=8
xsb3 b tb3 i3 vdda sg13_lv_pmos w=0.15u l=0.13u m=8
xu4 i4 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=16
xsa4 a tp4 i4 vdda sg13_lv_pmos w=0.15u l=0.13u m=16
xsb4 b tb4 i4 vdda sg13_lv_pmos w=0.15u l=0.13u m=16
xu5 i5 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=32
xsa5 a tp5 i5 vdda sg13_lv_pmos w=0.15u l=0.13u m=32
xsb5 b tb5 i5 vdda sg13_lv_pmos w=0.15u l=0.13u m=32
xu6 i6 pt vdda vdda sg13_lv_pmos w=0.4u l=4u m=64
xsa6 a tp6 i6 vdda sg13_lv_pmos w=0.15u l=0.13u m=64
xsb6 b tb6 i6 vdda sg13_lv_pmos w=0.15u l=0.13u m=64

* WIRE LOADS
cwa a vss 5f $ * wire load estimate
cwb b vss 5f $ * wire load estimate
cwx x vss 2f $ * wire load estimate
cwy y vss 2f $ * wire load estimate
.ends calcmp
