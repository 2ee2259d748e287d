# ser2to1: first bench run did not finish in its 5 minutes

**Seen.** `signoff sim <config> ser2to1 --corner tt` stopped with "ngspice had not finished after 5 minutes" on the
first version of benches/ser2to1.spice.

**Cause.** `tran 2p 72n`: ngspice bounds its internal step by the print step, so the run needed at least 36 000
time points, and each Newton iteration of the 29 cells (PSP models) costs about 10 ms (ngspice `rusage`: 73 s of
82 s in matrix load for 6 700 iterations).

**Fix.** `tran 50p 72n`: the step control still resolves every edge (1 831 accepted points at tt), the run takes
about 1.5 minutes a corner, and against a 10 ps step at tt tcq_b moved from 197.4 to 198.0 ps and tcq_wclk from
256.8 to 258.1 ps (the 10 ps run was made outside signoff on the same deck and cells).
