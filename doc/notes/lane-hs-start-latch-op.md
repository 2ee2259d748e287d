# Lane bench: operating point in HS mode with the aligner's latches metastable

Seen: the first lane deck that starts in high-speed mode (hs_en high and reg_ld low from t = 0, clocks running, the
lane bench run by `signoff sim` at tt, schematic) solved an operating point with Vs at 1.194 V and both pads at
1.049 V. The four CLK[7]-rank flops of the aligner sat at q = qb = 0.131 V, so mux8 pulled neither node low, serp
and serm were both high and both driver halves pulled up. With no load on Vs the regulator settled with its pass
device fully on. A `.nodeset` on every latch node of the aligner changed nothing, with or without KLU.

Cause: the first Newton solve fails on a singular PSP noise node in ser2to1's cells, so ngspice goes to gmin
stepping. `.nodeset` only holds in the first iterations of the first solve, and the large gmin of the first steps
pulls each weak slave latch of the dff to its symmetric point, which is a valid DC solution and stays one as gmin
is reduced.

Fix: the lane bench holds the aligner's latch nodes (m, mb, mt, s, sb of every dff) with `.ic` at the 0 that
ser2to1 sends during reset. Without `uic`, ngspice keeps these nodes fixed only while it solves the operating point
and frees them for the transient. The held state is the latches' own stable state, so nothing moves at t = 0. The
operating point of the same bench at tt then reads Vs 405.6 mV, txp 98 mV and txm 307 mV (common mode 202 mV), and
Vs keeps its `.nodeset` guide.
