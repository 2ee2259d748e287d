* The cells of bench drvsize
.subckt other a b
XA a b b b sg13_lv_nmos w=1u l=0.13u m=50
.ends other
.subckt slvs_drv g1 g2 vs pad vss
XPU vs g1 x vss sg13_lv_nmos w=4u l=0.13u ng=2 m=3
XPD x g2 vss vss sg13_lv_nmos
+ w=2u l=0.13u m=4
XPB x g2 vss vss sg13_lv_pmos w=2u l=0.13u
XRS x pad vss rppd w=5.7u l=0.5u m=2
XCD x vss cap_cmim w=5u l=5u
CW1 g1 vss 9f
CW2 pad vss 15f
.ends slvs_drv
