* vsreg: the Vs regulator of crislane (parent; instances only, the bench supplies the cells).
* iref    reference current into the pin (0.60 V over a 60 kOhm rppd at the bench)
* code0..code4  Vs code, Vs = 50 mV + 12.903 mV x code
* en      regulator enable (reg_en)
* ld      load enable (reg_ld): the 200 Ohm dummy load
* vs      regulated swing supply
* Unity-gain loop: vsamp's inp = vref, inn = vs; its output drives the pass gate.
.subckt vsreg iref code0 code1 code2 code3 code4 en ld vs vdda vss
XDAC iref code0 code1 code2 code3 code4 en vref vdda vss vsdac
XAMP vref vs g en vdda vss vsamp
XPASS g vs ld en vdda vss vspass
.ends vsreg
