* dff: rising-edge master-slave flop of the aligner (crislane)
* d is sampled on the rising edge of ck; q = d, qb = not d, both full-swing CMOS.
* Master: transmission-gate latch (open while ck is low) with a clocked (tristate) keeper, so its node is
*   never fought while written; it provides both polarities, mb = d and mt = not d, strongly driven.
* Slave: a differential latch. Two transmission gates (open while ck is high) write s = mb and sb = mt
*   into a weak cross-coupled inverter pair; the side that falls is written through the nmos as soon as ck
*   rises, the side that rises through the pmos once ckn has fallen, helped by the cross-coupled pair.
* Outputs: qb = not s and q = not sb, one stage after the slave gates, so q and qb are equally fast
*   (a single-ended slave with q two stages behind measured tcq 235 ps at ss; see doc/notes/dff-tcq.md).
* Clock pin load: ckn inverter, master pmos gate, two slave nmos gates, master keeper nmos: 4.3 um of gate
* (~6 fF). tcq in the serpath bench (8 flops on one clkbuf): 93 / 131 / 68 ps at tt / ss / ff (limit 150 at ss).
* Each of q and qb drives one mux8 data gate (1.5 um) and, for bits 4-7 of the CK3 rank, the d input of
* the CK7-rank flop.
.subckt dff d ck q qb vdd vss
* local inverted clock
xckn_n ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u   $ drives 3.7 um of gates on ckn; small: it is clock-pin load
xckn_p ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u     $ 2x the nmos: ckn falls fast (opens the slave pmos)
* input inverter: di = not d; isolates d from the master's charge, fixed load on the driver
xi_n di d vss vss sg13_lv_nmos w=0.5u l=0.13u       $ d has about 1.6 ns of set-up: speed not needed
xi_p di d vdd vdd sg13_lv_pmos w=1u l=0.13u         $ 2x nmos for a mid-rail threshold
* master transmission gate: open while ck is low
xtm_n di ckn m vss sg13_lv_nmos w=0.4u l=0.13u      $ small: set-up is not critical; keeps clock load low
xtm_p di ck m vdd sg13_lv_pmos w=0.5u l=0.13u       $ small, as above
* master inverter m -> mb (mb = d)
xm_n mb m vss vss sg13_lv_nmos w=1u l=0.13u         $ drives the mt inverter (6 um), one slave gate and the keeper
xm_p mb m vdd vdd sg13_lv_pmos w=2u l=0.13u         $ 2x nmos for equal edges
* master keeper: tristate inverter mb -> m, enabled while ck is high (clock devices next to the output)
xfm_n1 m ck fmn vss sg13_lv_nmos w=0.3u l=0.13u     $ keeper only: weak
xfm_n2 fmn mb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper only
xfm_p1 m ckn fmp vdd sg13_lv_pmos w=0.4u l=0.13u    $ keeper only
xfm_p2 fmp mb vdd vdd sg13_lv_pmos w=0.4u l=0.13u   $ keeper only
* master second output mt = not d: settles during set-up, so it costs no tcq
xt_n mt mb vss vss sg13_lv_nmos w=2u l=0.13u        $ strong: it writes sb through the slave gate (tcq path)
xt_p mt mb vdd vdd sg13_lv_pmos w=4u l=0.13u        $ 2x nmos for equal edges
* slave transmission gates: open while ck is high (tcq path)
xps_n s ck mb vss sg13_lv_nmos w=1u l=0.13u         $ writes the falling side as ck rises; clock-pin load
xps_p s ckn mb vdd sg13_lv_pmos w=1.5u l=0.13u      $ writes the rising side once ckn falls (the slower edge)
xpsb_n sb ck mt vss sg13_lv_nmos w=1u l=0.13u       $ as xps_n, other side
xpsb_p sb ckn mt vdd sg13_lv_pmos w=1.5u l=0.13u    $ as xps_p, other side
* slave latch: weak cross-coupled inverters (the gates overpower them; they hold while ck is low)
xk1_n sb s vss vss sg13_lv_nmos w=0.3u l=0.13u      $ weak: the slave gate must win it
xk1_p sb s vdd vdd sg13_lv_pmos w=0.4u l=0.13u      $ weak; helps the rising side once the other falls
xk2_n s sb vss vss sg13_lv_nmos w=0.3u l=0.13u      $ as xk1_n
xk2_p s sb vdd vdd sg13_lv_pmos w=0.4u l=0.13u      $ as xk1_p
* outputs
xqb_n qb s vss vss sg13_lv_nmos w=1.6u l=0.13u      $ drives a 1.5 um mux gate (or a dff input), ~5 fF
xqb_p qb s vdd vdd sg13_lv_pmos w=1.2u l=0.13u      $ weaker than nmos: low threshold, so the slower rising s acts sooner
xq_n q sb vss vss sg13_lv_nmos w=1.6u l=0.13u       $ as xqb_n
xq_p q sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ as xqb_p
.ends dff
