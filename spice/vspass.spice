* vspass: pass device, load-enable dummy and decoupling of the Vs regulator (crislane).
* g     pass gate, driven by vsamp's output (the pass mirrors vsamp's 0.6/0.13 um output diode 100:1)
* vs    the regulated swing supply of the driver loop
* ld    load enable: the 200 Ohm dummy equal to the driver loop, on while ld is high (the only sink, R5)
* en    regulator enable: g is pulled to vdda while en is low, so the pass is off
.subckt vspass g vs ld en vdda vss
* Pass PMOS, vdda to vs: 60 um in 12 fingers of 5 um (fingers wider than about 10 um shift the model's
* threshold). 2.6 mA at ff (180 Ohm dummy, 470 mV) and 2.0 mA at ss with 0.77 V of gate drive (gate at 0.37 V);
* minimum L for the least gate capacitance on vsamp's output node, whose pole sets the light-load phase margin.
XMP vs g vdda vdda sg13_lv_pmos w=60u l=0.13u ng=12
* Gate pull-up while en is low: off at en high; 1 um is enough to hold the gate at vdda through the off state.
XMPU g en vdda vdda sg13_lv_pmos w=1u l=0.13u
* Load-enable dummy: rppd (20 um wide: 2.6 mA at ff is 0.13 mA/um) plus about 5 Ohm of switch = 200 Ohm at
* typical, equal to the driver loop (50 pull-up + 100 far end + 50 pull-down). The sheet moves it -11 % at ff and
* +12 % at ss, which the regulator sees as a load step at the handover to the calibrated driver.
XRD vs dn vss rppd w=20u l=14.52u
* Dummy switch: 80 um in 16 fingers, about 5 Ohm on at full gate drive, at the ground end.
XMND dn ld vss vss sg13_lv_nmos w=80u l=0.13u ng=16
* Vs decoupling: 50 pF of cap_cmim as four 91.3 um squares (1.5 fF/um2), vs to vss.
XC1 vs vss cap_cmim w=91.3u l=91.3u
XC2 vs vss cap_cmim w=91.3u l=91.3u
XC3 vs vss cap_cmim w=91.3u l=91.3u
XC4 vs vss cap_cmim w=91.3u l=91.3u
.ends vspass
