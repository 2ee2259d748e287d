.subckt vsreg iref code0 code1 code2 code3 code4 en ld cal vs vdda vss
* unity-gain loop: vref into inp, vs into inn
XDAC iref code0 code1 code2 code3 code4 en vref vdda vss vsdac
XAMP vref vs g en vdda vss vsamp
XPASS g vs ld cal en vdda vss vspass
.ends vsreg
