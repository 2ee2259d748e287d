* aligner: data aligner of the eighth-rate serialiser (crislane); a parent of dff instances only.
* b<7:0> launches on CLK[7]; 8 flops capture it on CLK[3] (4 UI later). Bits 0-3 go out directly and ride
* pulses P5, P6, P7, P0; bits 4-7 are re-timed by 4 more flops on CLK[7] and ride P1..P4, so each bit has
* 2 UI less tcq of set-up before its pulse and 2 UI plus tcq of hold after it.
* d<i>/db<i> are the final q/qb of bit i. The qb of the CK3-rank flops of bits 4-7 (mb4..mb7) is unused.
.subckt aligner b0 b1 b2 b3 b4 b5 b6 b7 ck3 ck7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ vdd vss
xc0 b0 ck3 d0 db0 vdd vss dff
xc1 b1 ck3 d1 db1 vdd vss dff
xc2 b2 ck3 d2 db2 vdd vss dff
xc3 b3 ck3 d3 db3 vdd vss dff
xc4 b4 ck3 m4 mb4 vdd vss dff
xc5 b5 ck3 m5 mb5 vdd vss dff
xc6 b6 ck3 m6 mb6 vdd vss dff
xc7 b7 ck3 m7 mb7 vdd vss dff
xr4 m4 ck7 d4 db4 vdd vss dff
xr5 m5 ck7 d5 db5 vdd vss dff
xr6 m6 ck7 d6 db6 vdd vss dff
xr7 m7 ck7 d7 db7 vdd vss dff
.ends aligner
