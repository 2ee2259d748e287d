.subckt calcmp inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdda vss params: offset=1.7m step=0.1m
bcode code vss v = (v(trim0) > 0.6) + 2 * (v(trim1) > 0.6) + 4 * (v(trim2) > 0.6) + 8 * (v(trim3) > 0.6)
+ + 16 * (v(trim4) > 0.6) + 32 * (v(trim5) > 0.6) + 64 * (v(trim6) > 0.6)
bq q vss v = (v(inp) - v(inn) + offset + (v(code) - 64) * step) > 0 ? v(vdda) : 0
cck ck vss 5f
.ends calcmp
