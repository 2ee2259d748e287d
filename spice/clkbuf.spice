* clkbuf: input buffer of one clock phase (crislane)
* in comes from a 50 Ohm source (0-vdd, 50 ps 20-80 % edges); out = in, restored.
* Two inverters, each with pmos = 2x nmos so the restored edges are alike (duty error) and the first stage
* switches near mid-rail. Loads: each phase drives two pulsegen inputs (cka of one, ckb of the next), ~9 fF.
* The aligner and ser2to1 clock pins (CK3: 8 flops, ~42 fF; CK7: 4 flops + ser2to1, ~46 fF) must not hang on
* these buffers: at this size 1 fF costs ~0.35 ps (tt) and ~0.5 ps (ss), and doubling the output stage only
* cut that by ~20 % (the output edge is slope-limited), so equal loads are kept by topology instead: the lane
* gives the aligner (and ser2to1) their own instances of this cell on the ck3 and ck7 pins (see the bench).
.subckt clkbuf in out vdd vss
xi1_n mid in vss vss sg13_lv_nmos w=1.5u l=0.13u  $ fan-out 4 into the output stage; pin ~5 fF (0.25 ps with 50 Ohm)
xi1_p mid in vdd vdd sg13_lv_pmos w=3u l=0.13u    $ 2x nmos: mid-rail threshold keeps the source's 50 % duty
xo_n out mid vss vss sg13_lv_nmos w=6u l=0.13u    $ ~9 fF of pulsegen inputs plus wire in ~35 ps (tt)
xo_p out mid vdd vdd sg13_lv_pmos w=12u l=0.13u   $ 2x nmos: equal rise and fall (duty error)
.ends clkbuf
