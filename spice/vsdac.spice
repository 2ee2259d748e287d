.subckt vsdac iref code0 code1 code2 code3 code4 en vref vdda vss
* vref = (31/8 + code) units of iref/16 into R0: 50 + 12.903 x code mV.
* en is not used: the DAC runs whenever vdda is up, because vsamp presets its integrating node from vref while en
* is low, and a gated mirror bus of this size takes longer than 100 ns to recharge from iref.
* --- NMOS input mirror, 10 uA in, 5 uA out, self-cascoded: the kit's NMOS draws 5-20 %/V more current with drain
* voltage even at 16 um; a wide 1 um device on top of each 4/16 unit, gates tied, holds the two units' drains equal
* (0.23-0.36 V) so the ratio stays within 0.3 % from ss to ff with no cascode bias. ---
* Input: two 4/16 um units (Vov about 0.3 V at 5 uA each); 16 um long for matching, 3 sigma about 1 % of ratio.
XMN0 na iref vss vss sg13_lv_nmos w=4u l=16u m=2
XMC0 iref iref na vss sg13_lv_nmos w=16u l=1u m=2
* Output: one unit, 5 uA into the PMOS diode.
XMN1 nb iref vss vss sg13_lv_nmos w=4u l=16u
XMC1 pg iref nb vss sg13_lv_nmos w=16u l=1u
* --- PMOS unit mirror: unit 2/8 um at 0.625 uA (Vov about 0.3 V, 0.6 %/V drain sensitivity), sigma 0.4 % a
* unit (Pelgrom, 2.2 mV um) ---
* Diode: 8 units carry the 5 uA; gain error of diode against 34.875 units about 0.3 % sigma.
XMP0 pg pg vdda vdda sg13_lv_pmos w=2u l=8u m=8
* Fixed 31/8 units: three units and a 7/8 unit (same width, 8/7 the length, so the width edges match).
XMPF0 vref pg vdda vdda sg13_lv_pmos w=2u l=8u m=3
XMPF1 vref pg vdda vdda sg13_lv_pmos w=2u l=9.143u
* Binary units, code0..code4: 1, 2, 4, 8, 16 units.
XMPB0 d0 pg vdda vdda sg13_lv_pmos w=2u l=8u m=1
XMPB1 d1 pg vdda vdda sg13_lv_pmos w=2u l=8u m=2
XMPB2 d2 pg vdda vdda sg13_lv_pmos w=2u l=8u m=4
XMPB3 d3 pg vdda vdda sg13_lv_pmos w=2u l=8u m=8
XMPB4 d4 pg vdda vdda sg13_lv_pmos w=2u l=8u m=16
* --- Steering switches: each bit to vref (code high) or to vss (code low); 0.5 um long to keep the
* off-state leakage at 105 C far below a unit (0.625 uA); at most 20 uA through a switch, a few mV of drop. ---
XSB0 d0 code0 vref vss sg13_lv_nmos w=1u l=0.5u
XSB1 d1 code1 vref vss sg13_lv_nmos w=1u l=0.5u
XSB2 d2 code2 vref vss sg13_lv_nmos w=1u l=0.5u
XSB3 d3 code3 vref vss sg13_lv_nmos w=1u l=0.5u
XSB4 d4 code4 vref vss sg13_lv_nmos w=2u l=0.5u
XDB0 d0 cb0 vss vss sg13_lv_nmos w=1u l=0.5u
XDB1 d1 cb1 vss vss sg13_lv_nmos w=1u l=0.5u
XDB2 d2 cb2 vss vss sg13_lv_nmos w=1u l=0.5u
XDB3 d3 cb3 vss vss sg13_lv_nmos w=1u l=0.5u
XDB4 d4 cb4 vss vss sg13_lv_nmos w=2u l=0.5u
* R0: 20.645 kOhm rppd, 2 um wide as the bench's reference resistor (259 squares, 1.5 %um sheet mismatch:
* 0.08 % sigma at 319 um2).
XR0 vref vss vss rppd w=2u l=159.55u
* --- Inverters for the dump switches (minimum devices, static) ---
XIC0N cb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIC0P cb0 code0 vdda vdda sg13_lv_pmos w=1u l=0.13u
XIC1N cb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIC1P cb1 code1 vdda vdda sg13_lv_pmos w=1u l=0.13u
XIC2N cb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIC2P cb2 code2 vdda vdda sg13_lv_pmos w=1u l=0.13u
XIC3N cb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIC3P cb3 code3 vdda vdda sg13_lv_pmos w=1u l=0.13u
XIC4N cb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIC4P cb4 code4 vdda vdda sg13_lv_pmos w=1u l=0.13u
.ends vsdac
