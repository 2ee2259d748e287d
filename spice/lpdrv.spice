.subckt lpdrv d en pad vdd vss

* ENABLE
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     $ minimum, en changes only between LP states
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1       $ twice the NMOS for even edges

* GATE DRIVE
* Each output device is turned off by a strong branch and on by a weak stack, so the pull-up and pull-down never
* conduct together. The output edge is set by the series resistor into the channel, not by these gates.
* gp = not (d and en)
XGPA gp d gpm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      $ weak stack, pull-up on 0.3 ns after the pull-down is off
XGPB gpm en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    $ the weak stack's second device, same size
XGPC gp d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1        $ strong, pull-up off first
XGPD gp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1        $ strong, pull-up off as en falls
* gn = not (d or enb)
XGNA gn d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1        $ strong, pull-down off first
XGNB gn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1       $ strong, pull-down off as en falls
XGNC gnm enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1   $ weak stack, pull-down on 0.15 ns after the pull-up is off
XGND gn d gnm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1      $ the weak stack's second device, same size

* OUTPUT DEVICES
* Each device is about an eighth of the output resistance, so its +-35 % over the corners moves the edge by about
* 4 %. Wider devices would add drain capacitance on the HS pad. An even finger count puts the drain on the inner
* diffusions.
XP x gp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1         $ 52 Ohm at tt, 70 at ss, 36 at ff
XN x gn vss vss sg13_lv_nmos w=13u l=0.13u ng=4 m=1         $ 50 Ohm at tt, 67 at ss, 42 at ff

* SERIES RESISTOR
* 392 Ohm at tt, 436 at ss, 352 at ff. With the devices the driver is about 445 Ohm, and a pad, 15 cm of line
* and the far pad present about 22 pF to one moving line (20 pF when both move), so the 10-90 % edge is about
* 2.2 RC = 21 ns.
XR x pad vss rppd w=6u l=8.8u                               $ 6 um keeps the edge's 2.7 mA peak at 0.45 mA/um

* WIRE LOADS
CWG gp vss 3f $ * wire load estimate
CWN gn vss 2f $ * wire load estimate
CWX x vss 3f $ * wire load estimate
* pad: about 20 um of narrow top metal to the pad cell
CWP pad vss 4f $ * wire load estimate
.ends lpdrv
