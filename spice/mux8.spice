* mux8: pulse-AND 8:1 multiplexer of the eighth-rate serialiser (crislane)
* Two ratioed nodes, xd (pulled low by the d stacks) and xdb (pulled low by the db stacks). On each, eight nmos
* stacks in parallel: pulse gate p<k> on top (next to the node: the late-arriving input) over the data gate.
* An always-on pmos load holds the node up; a conducting stack pulls it to a low level of about 0.12-0.18 V,
* the reference design's ratioed node (200 mV to VDD at 1.8 V) scaled to 1.2 V. One pulse is high at a time and
* d<k>/db<k> are complementary, so exactly one node is low: the static current is one load, ~125 uA at tt.
* Each node also has a pmos gated by the other node (cross-coupled, as in a DCVSL gate). It conducts only while
* the other node is low, i.e. when its own node must be high: it never adds static current and leaves the low
* level to the ratio; at a data change it lifts the released node while the other node falls, so the two
* nodes cross near mid-rail. With the load alone the released node rose 3-4x slower than the other fell and the
* outputs crossed at 0.14-0.58 V (see doc/notes/mux8-crossing.md).
* Restore: two inverters from each node. xdb is high when db = 0, i.e. in a data-1 UI, so serp is xdb buffered
* and serm is xd buffered: serp = data, serm = not data. (An odd chain from the same-side node costs one more
* stage, about 65 ps at ss.)
.subckt mux8 p0 p1 p2 p3 p4 p5 p6 p7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ serp serm vdd vss
* ---- xd: d stacks, 1.5/0.13 each: low level 0.12-0.18 V against the 0.6 um load over tt/ss/ff
xpd0 xd p0 sd0 vss sg13_lv_nmos w=1.5u l=0.13u   $ stack width sets the low level against the load
xdd0 sd0 d0 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ equal to the pulse gate (series pair)
xpd1 xd p1 sd1 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd1 sd1 d1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xpd2 xd p2 sd2 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd2 sd2 d2 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xpd3 xd p3 sd3 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd3 sd3 d3 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xpd4 xd p4 sd4 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd4 sd4 d4 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xpd5 xd p5 sd5 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd5 sd5 d5 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xpd6 xd p6 sd6 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd6 sd6 d6 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xpd7 xd p7 sd7 vss sg13_lv_nmos w=1.5u l=0.13u   $ as stack 0
xdd7 sd7 d7 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as stack 0
xld xd vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ ratioed load: ~125 uA at tt, 84 at ss (mux power budget)
xad xd xdb vdd vdd sg13_lv_pmos w=0.9u l=0.13u   $ cross-coupled lift: weaker than a stack, which still wins it; 0.9 sets the crossing (0.6-1.6 tried)
* ---- xdb: db stacks, as the d stacks
xpb0 xdb p0 sb0 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb0 sb0 db0 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb1 xdb p1 sb1 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb1 sb1 db1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb2 xdb p2 sb2 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb2 sb2 db2 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb3 xdb p3 sb3 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb3 sb3 db3 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb4 xdb p4 sb4 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb4 sb4 db4 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb5 xdb p5 sb5 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb5 sb5 db5 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb6 xdb p6 sb6 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb6 sb6 db6 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xpb7 xdb p7 sb7 vss sg13_lv_nmos w=1.5u l=0.13u  $ as the d stacks
xdb7 sb7 db7 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as the d stacks
xlb xdb vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ as xld
xab xdb xd vdd vdd sg13_lv_pmos w=0.9u l=0.13u   $ as xad
* ---- restore to full-swing CMOS: serp = buffer of xdb, serm = buffer of xd
xr1p_n ap xdb vss vss sg13_lv_nmos w=1.1u l=0.13u $ 1.1 (not 1.0): centres the serp/serm crossing over tt/ss/ff
xr1p_p ap xdb vdd vdd sg13_lv_pmos w=2u l=0.13u   $ ~2x nmos: near mid-rail threshold; fan-out 3 into the output stage
xr2p_n serp ap vss vss sg13_lv_nmos w=3u l=0.13u  $ drives the predriver input, ~30 fF
xr2p_p serp ap vdd vdd sg13_lv_pmos w=6u l=0.13u  $ 2x nmos: equal rise and fall
xr1m_n am xd vss vss sg13_lv_nmos w=1.1u l=0.13u   $ as the serp side
xr1m_p am xd vdd vdd sg13_lv_pmos w=2u l=0.13u    $ as the serp side
xr2m_n serm am vss vss sg13_lv_nmos w=3u l=0.13u  $ as the serp side
xr2m_p serm am vdd vdd sg13_lv_pmos w=6u l=0.13u  $ as the serp side
.ends mux8
