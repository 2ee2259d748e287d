* chan15: 15 cm of coupled 100 Ohm differential board-and-flex trace, the lane's bench channel
* (txp/txm to the far-end 100 Ohm receiver). A bench element: no process corner moves it.
*
*   chan15       inp inm outp outm   the trace with 200 fF of pad+ESD capacitance at each of its four ends
*   chan15_trace inp inm outp outm   the trace alone (the channel bench measures its loss here)
*
* Model: an RLGC ladder of two coupled conductors over the reference plane (node 0), 100 sections of 1.5 mm.
* Per metre, odd mode (the differential impedance is twice the odd-mode one):
*   external inductance  Lo = 317.57 nH/m, capacitance Co = 109.45 pF/m  -> Zodd 50.0 Ohm, 6.67 ps/mm at 1.25 GHz
*   even mode 1.2 x the odd-mode impedance at the same velocity (Zeven 60 Ohm):
*   self L11 = 1.1 Lo = 349.3 nH/m, mutual L12 = 0.1 Lo = 31.76 nH/m (K = L12/L11 = 1/11 = 0.0909),
*   capacitance to the plane Cg = Co/1.2 = 91.21 pF/m, mutual Cm = Co/12 = 9.121 pF/m (Co = Cg + 2 Cm).
*   skin (each conductor, in series): Rdc = 20 Ohm/m, then three parallel R-L branches with corners
*     fk = 0.1, 1, 10 GHz, Rk = Rs sqrt(fk) (Rs = 4.3406 mOhm/m/sqrt(Hz)): 43.41, 137.26, 434.06 Ohm/m,
*     Lk = Rk / (2 pi fk): 69.08, 21.85, 6.908 nH/m. Log-spaced corners with Rk ~ sqrt(fk) make
*     Re Z = (0.84..0.91) Rs sqrt(f) from 1 to 10 GHz (0.68 at 0.3 GHz), and Im Z = (0.6..1.0) Re Z: the
*     internal inductance of the skin effect (98 nH/m at DC, 16 nH/m at 1.25 GHz, on top of Lo).
*     R(f) = 71, 154, 223, 312 Ohm/m at 0.3, 1.25, 3, 6 GHz: about sqrt(f).
*   dielectric (shunt, on Cg and on Cm alike): three series R-C branches per capacitance, corners
*     fk = 0.3, 3, 30 GHz, Ck = 0.11455 x its capacitance (Cd = 12.538 pF/m per branch in the odd mode),
*     Rk = 1 / (2 pi fk Ck). Equal Ck at log-spaced corners give G = (0.069..0.080) w Co from 0.3 to 10 GHz:
*     conductance about as f, loss tangent 0.059 at 1.25 GHz on the total capacitance (1.218 Co at 1.25 GHz,
*     1.344 Co at DC: the dispersion that a constant loss tangent implies).
* Loss of the distributed line at 1.25 GHz: conductor (Rdc + skin) 2.00 dB, dielectric 2.00 dB, total 4.00 dB
* (per-metre values fitted by hand calculation to alpha_c = R/(2 Zodd), alpha_d = G Zodd/2).
*
* Sections: 100 of 1.5 mm (10 ps each, a tenth of a 100 ps edge; ladder cut-off 1/(pi 10 ps) = 32 GHz). The
* skin and dielectric branches of two sections are lumped into every second section (50 lossy sections), which
* halves the loss elements and the cost. Against the distributed line of the same per-metre values (hand
* calculation of the ABCD chain, 400 ps pulse with 83 ps ramps): |S21| within 0.33 dB and phase delay within
* 5.3 ps up to 6 GHz; pulse response within 0.74 % of the main cursor at the cursors and 1.04 % at any time;
* loss at 1.25 GHz 0.005 dB above the distributed line. (60 unlumped sections: 0.68 dB, 15 ps, 1.5 %.)
* Elements: chan15_trace 2203 (850 R, 500 L, 100 K, 753 C), chan15 2207.
*
* Measured by the bench channel (`signoff sim signoff/crislane.toml channel --corner tt`, the corner moves
* nothing here): trace loss 4.005 dB at 1.25 GHz, 4.013 dB with the pads, 14.40 dB at 6 GHz; |Zdiff| 100.4 Ohm,
* return loss 40.9 dB and phase delay 1.000 ns at 1.25 GHz; one-UI pulse (1 V differential EMF behind 100 Ohm)
* main cursor 407 mV; ladder transient against the inverse FFT of its S21: 0.51 % of the main cursor at the
* worst cursor with the lane's 10 ps maximum step, 0.01 % with a 1 ps step.
* Cost: a 140 ns transient of chan15 alone, 10 ps maximum step, driven from 100 Ohm by a 350-UI 2.5 Gb/s PRBS7
* pattern (83 ps ramps) into 100 Ohm: 16.3 s of ngspice analysis time, 15055 time points (ngspice 45, one
* thread, shared 8-core machine; a lossless ladder of the same 100 sections takes about 4.6 s, unlumped loss
* branches about 33 s).
*
* Ports: inp/inm the near end (driver pads), outp/outm the far end (receiver). No LTRA, TXL or CPL.

.param c15_len = 0.15
.param c15_nsec = 100
.param c15_dl = {c15_len / c15_nsec}
.param c15_lump = 2
.param c15_lo = 317.57n
.param c15_co = 109.45p
.param c15_zr = 1.2
.param c15_rdc = 20
.param c15_rs = 4.3406m
.param c15_ck = 0.11455
.param c15_2pi = 6.283185307179586

* One section of the coupled inductance, no loss (1.5 mm).
.subckt chan15_l a1 a2 b1 b2
L1 a1 b1 {(1 + c15_zr) / 2 * c15_lo * c15_dl}   $ L11 = 1.1 Lo per metre
L2 a2 b2 {(1 + c15_zr) / 2 * c15_lo * c15_dl}   $ L11
K1 L1 L2 {(c15_zr - 1) / (c15_zr + 1)}           $ L12 / L11 = 1/11
.ends chan15_l

* One section of the coupled inductance with the skin loss of two sections (3 mm) in series on each conductor.
.subckt chan15_z a1 a2 b1 b2
.param ll = {c15_lump * c15_dl}
.param r1 = {c15_rs * sqrt(1e8) * ll}
.param r2 = {c15_rs * sqrt(1e9) * ll}
.param r3 = {c15_rs * sqrt(1e10) * ll}
R0a a1 na0 {c15_rdc * ll}             $ dc resistance of the conductor
R1a na0 na1 {r1}                      $ skin branch, corner 0.1 GHz, R ~ sqrt(fk)
L1a na0 na1 {r1 / (c15_2pi * 1e8)}    $ corner R/L = 2 pi 0.1 GHz
R2a na1 na2 {r2}                      $ skin branch, corner 1 GHz
L2a na1 na2 {r2 / (c15_2pi * 1e9)}
R3a na2 na3 {r3}                      $ skin branch, corner 10 GHz
L3a na2 na3 {r3 / (c15_2pi * 1e10)}
La na3 b1 {(1 + c15_zr) / 2 * c15_lo * c15_dl}   $ L11 of one section
R0b a2 nb0 {c15_rdc * ll}
R1b nb0 nb1 {r1}
L1b nb0 nb1 {r1 / (c15_2pi * 1e8)}
R2b nb1 nb2 {r2}
L2b nb1 nb2 {r2 / (c15_2pi * 1e9)}
R3b nb2 nb3 {r3}
L3b nb2 nb3 {r3 / (c15_2pi * 1e10)}
Lb nb3 b2 {(1 + c15_zr) / 2 * c15_lo * c15_dl}
K1 La Lb {(c15_zr - 1) / (c15_zr + 1)}   $ L12 / L11
.ends chan15_z

* One section of the capacitance, no loss; s = 0.5 at the ladder's ends.
.subckt chan15_c p m params: s=1
C1 p 0 {s * c15_co / c15_zr * c15_dl}                      $ Cg = Co/1.2
C2 m 0 {s * c15_co / c15_zr * c15_dl}                      $ Cg
C3 p m {s * c15_co * (1 - 1 / c15_zr) / 2 * c15_dl}        $ Cm = Co/12
.ends chan15_c

* One section of the capacitance with the dielectric loss of two sections (3 mm) as series R-C shunts.
.subckt chan15_y p m params: s=1
.param cg = {c15_co / c15_zr}
.param cm = {c15_co * (1 - 1 / c15_zr) / 2}
.param dg = {c15_ck * cg * c15_lump * c15_dl}
.param dm = {c15_ck * cm * c15_lump * c15_dl}
C1 p 0 {s * cg * c15_dl}              $ Cg
C2 m 0 {s * cg * c15_dl}              $ Cg
C3 p m {s * cm * c15_dl}              $ Cm
Rg1p p g1p {1 / (c15_2pi * 3e8 * dg)} $ dielectric branch on Cg, corner 0.3 GHz
Cg1p g1p 0 {dg}                       $ Ck = 0.11455 Cg
Rg2p p g2p {1 / (c15_2pi * 3e9 * dg)} $ corner 3 GHz
Cg2p g2p 0 {dg}
Rg3p p g3p {1 / (c15_2pi * 3e10 * dg)} $ corner 30 GHz
Cg3p g3p 0 {dg}
Rg1m m g1m {1 / (c15_2pi * 3e8 * dg)}
Cg1m g1m 0 {dg}
Rg2m m g2m {1 / (c15_2pi * 3e9 * dg)}
Cg2m g2m 0 {dg}
Rg3m m g3m {1 / (c15_2pi * 3e10 * dg)}
Cg3m g3m 0 {dg}
Rm1 p h1 {1 / (c15_2pi * 3e8 * dm)}   $ dielectric branch on Cm, corner 0.3 GHz
Cm1 h1 m {dm}                         $ Ck = 0.11455 Cm
Rm2 p h2 {1 / (c15_2pi * 3e9 * dm)}
Cm2 h2 m {dm}
Rm3 p h3 {1 / (c15_2pi * 3e10 * dm)}
Cm3 h3 m {dm}
.ends chan15_y

* Ten sections (15 mm), from series element to series element; the odd sections lossless, the even ones
* carry the loss of two. The shunt after the tenth section is placed by chan15_trace.
.subckt chan15_blk a1 a2 b1 b2
Xl1 a1 a2 j1p j1m chan15_l
Xc1 j1p j1m chan15_c
Xz2 j1p j1m j2p j2m chan15_z
Xy2 j2p j2m chan15_y
Xl3 j2p j2m j3p j3m chan15_l
Xc3 j3p j3m chan15_c
Xz4 j3p j3m j4p j4m chan15_z
Xy4 j4p j4m chan15_y
Xl5 j4p j4m j5p j5m chan15_l
Xc5 j5p j5m chan15_c
Xz6 j5p j5m j6p j6m chan15_z
Xy6 j6p j6m chan15_y
Xl7 j6p j6m j7p j7m chan15_l
Xc7 j7p j7m chan15_c
Xz8 j7p j7m j8p j8m chan15_z
Xy8 j8p j8m chan15_y
Xl9 j8p j8m j9p j9m chan15_l
Xc9 j9p j9m chan15_c
Xz10 j9p j9m b1 b2 chan15_z
.ends chan15_blk

* The trace: half a section's capacitance at each end (pi sections), ten blocks of 15 mm.
.subckt chan15_trace inp inm outp outm
Xc0 inp inm chan15_c s=0.5
Xb1 inp inm k1p k1m chan15_blk
Xy1 k1p k1m chan15_y
Xb2 k1p k1m k2p k2m chan15_blk
Xy2 k2p k2m chan15_y
Xb3 k2p k2m k3p k3m chan15_blk
Xy3 k3p k3m chan15_y
Xb4 k3p k3m k4p k4m chan15_blk
Xy4 k4p k4m chan15_y
Xb5 k4p k4m k5p k5m chan15_blk
Xy5 k5p k5m chan15_y
Xb6 k5p k5m k6p k6m chan15_blk
Xy6 k6p k6m chan15_y
Xb7 k6p k6m k7p k7m chan15_blk
Xy7 k7p k7m chan15_y
Xb8 k7p k7m k8p k8m chan15_blk
Xy8 k8p k8m chan15_y
Xb9 k8p k8m k9p k9m chan15_blk
Xy9 k9p k9m chan15_y
Xb10 k9p k9m outp outm chan15_blk
Xy10 outp outm chan15_y s=0.5
.ends chan15_trace

* The channel as the lane sees it: the trace with the pads at both ends.
.subckt chan15 inp inm outp outm
Cp1 inp 0 200f     $ pad+ESD, near end, p
Cp2 inm 0 200f     $ pad+ESD, near end, m
Cp3 outp 0 200f    $ pad+ESD, far end, p
Cp4 outm 0 200f    $ pad+ESD, far end, m
Xt inp inm outp outm chan15_trace
.ends chan15
