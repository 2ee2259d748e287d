# calcmp: each bisection step cost a second

**Failure.** The first offset bisections took about 1 CPU-s a step: 0.7 s for the operating point and 0.3 s for
the 2.6 ns transient (scratch deck, tt). Each operating point went through gmin stepping.

**Cause.** The logic buffers that drive ck and load q (sg13g2_buf_2, sg13g2_buf_1) and the SR latch have
internal nodes that Newton could not settle from its default start. The 10 ps maximum time step also set the
number of points.

**Fix.** The fixture gives nodesets (or .ic where the previous decision must be set) for the buffers' internal
nodes, the clock chain and the latch. The transient runs at a 20 ps maximum step, which gave the same thresholds
as 10 ps at codes 0, 64 and 127 (tt). A step now costs about 0.5 CPU-s, and bench calcmp about 90 CPU-s a corner.
