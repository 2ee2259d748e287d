* pulsegen: one-UI pulse of the eighth-rate serialiser (crislane)
* p = cka and not ckb. With cka = CLK[k] and ckb = CLK[k+1], p is high for one UI (400 ps) from k UI.
* p rises on the rising edge of cka and falls on the rising edge of ckb, so the two paths must have equal
* delays: each takes three steps.
*   rise: cka -> always-on transmission gate -> nand (series nmos pulls pb low) -> inverter -> p high
*   fall: ckb -> inverter (bn falls)         -> nand (one pmos pulls pb high)   -> inverter -> p low
* The transmission gate stands in for the inverter of the ckb path (same delay, no inversion).
* p drives two mux8 pulse gates (1.5 um each) plus wire, about 6 fF.
.subckt pulsegen cka ckb p vdd vss
* ckb path: bn = not ckb
xib_n bn ckb vss vss sg13_lv_nmos w=0.6u l=0.13u    $ fan-out ~2.5 into one nand input; sets the fall-path delay
xib_p bn ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ 2x nmos; its falling edge (nmos) is the one on the path
* cka path: an always-on transmission gate, delay equal to the inverter above
xta_n cka vdd an vss sg13_lv_nmos w=0.45u l=0.13u   $ tuned with xta_p: rise path = fall path within 1.5 ps, tt/ss/ff
xta_p cka vss an vdd sg13_lv_pmos w=0.9u l=0.13u    $ 2x nmos; passes the rising edge of cka (the one on the path)
* nand: pb = not (an and bn)
xna_n1 pb an x vss sg13_lv_nmos w=1.6u l=0.13u      $ series pair: its pull-down on the rise path matches the pmos below
xna_n2 x bn vss vss sg13_lv_nmos w=1.6u l=0.13u     $ series pair, as above
xna_pa pb an vdd vdd sg13_lv_pmos w=3u l=0.13u      $ equal to xna_pb so both inputs load their drivers alike
xna_pb pb bn vdd vdd sg13_lv_pmos w=3u l=0.13u      $ pull-up on the fall path (bn falls): wide to match the rise path
* output inverter
xo_n p pb vss vss sg13_lv_nmos w=1u l=0.13u         $ ~6 fF load (two 1.5 um mux gates) in ~30 ps; light on pb
xo_p p pb vdd vdd sg13_lv_pmos w=2u l=0.13u         $ 2x nmos: equal rise and fall of p
.ends pulsegen
