* crislane behavioural stand-ins: one subcircuit for each leaf block, with the ports of the real block
* (spice/<block>.spice), used by the behavioural lane (benches/lane.py --behav) as the reference that each
* transistor block is swapped against. Bench elements only: never part of the product.
* Digital stand-ins are XSPICE gates between adc and dac bridges (delays set explicitly: the bridges' and gates'
* defaults are 1 ns). Levels: 0 and {vdd}; threshold {vdd}/2.

.model bh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
.model bh_buf d_buffer(rise_delay=30e-12 fall_delay=30e-12 input_load=1e-15)
.model bh_inv d_inverter(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model bh_and d_and(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model bh_or d_or(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model bh_dff d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=10e-12 fall_delay=10e-12 ic=0)

* clkbuf: a buffer of 50 ps delay
.subckt clkbuf in out vdd vss
a1 [in] [din] bh_adc
a2 din dout bh_buf
a3 [dout] [out] bh_dac
.ends clkbuf

* dff: rising-edge flop, q and qb
.subckt dff d ck q qb vdd vss
a1 [d ck] [dd dck] bh_adc
a2 dd dck null null dq dqb bh_dff
a3 [dq dqb] [q qb] bh_dac
.ends dff

* pulsegen: p = cka and not ckb
.subckt pulsegen cka ckb p vdd vss
a1 [cka ckb] [da db] bh_adc
a2 db dbn bh_inv
a3 [da dbn] dp bh_and
a4 [dp] [p] bh_dac
.ends pulsegen

* mux8: serp = OR_k (p_k and d_k), serm = OR_k (p_k and db_k)
.subckt mux8 p0 p1 p2 p3 p4 p5 p6 p7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ serp serm vdd vss
a1 [p0 p1 p2 p3 p4 p5 p6 p7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7]
+ [q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 e4 e5 e6 e7 f0 f1 f2 f3 f4 f5 f6 f7] bh_adc
ap0 [q0 e0] sp0 bh_and
ap1 [q1 e1] sp1 bh_and
ap2 [q2 e2] sp2 bh_and
ap3 [q3 e3] sp3 bh_and
ap4 [q4 e4] sp4 bh_and
ap5 [q5 e5] sp5 bh_and
ap6 [q6 e6] sp6 bh_and
ap7 [q7 e7] sp7 bh_and
am0 [q0 f0] sm0 bh_and
am1 [q1 f1] sm1 bh_and
am2 [q2 f2] sm2 bh_and
am3 [q3 f3] sm3 bh_and
am4 [q4 f4] sm4 bh_and
am5 [q5 f5] sm5 bh_and
am6 [q6 f6] sm6 bh_and
am7 [q7 f7] sm7 bh_and
aop [sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7] dserp bh_or
aom [sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7] dserm bh_or
ao [dserp dserm] [serp serm] bh_dac
.ends mux8

* predrv: gpu_k = d & en_pu_k & hs, gpu6 = d & hs; gpd_k = !d & en_pd_k & hs, gpd5 = !d & hs
.subckt predrv d en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 hs
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 vdd vss
a1 [d en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 hs]
+ [dd u0 u1 u2 u3 u4 u5 l0 l1 l2 l3 l4 dhs] bh_adc
a2 dd ddn bh_inv
a3 [dd dhs] up bh_and
a4 [ddn dhs] dn bh_and
au0 [up u0] g0 bh_and
au1 [up u1] g1 bh_and
au2 [up u2] g2 bh_and
au3 [up u3] g3 bh_and
au4 [up u4] g4 bh_and
au5 [up u5] g5 bh_and
au6 up g6 bh_buf
ad0 [dn l0] h0 bh_and
ad1 [dn l1] h1 bh_and
ad2 [dn l2] h2 bh_and
ad3 [dn l3] h3 bh_and
ad4 [dn l4] h4 bh_and
ad5 dn h5 bh_buf
ao [g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5]
+ [gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5] bh_dac
.ends predrv

* slvs_drv: pull-up and pull-down conductances set by the gate levels, 20 Ohm series resistor to the pad.
* Unit conductance 1/1000 S per code LSB plus a base of 1/50 S: code 10 gives 33.3 Ohm + 20 Ohm series.
.subckt slvs_drv gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 vs pad vss
bpu vs x i = (v(vs)-v(x)) * (v(gpu6)/{vdd}) *
+ (0.02 + 0.001*(v(gpu0)+2*v(gpu1)+4*v(gpu2)+8*v(gpu3)+16*v(gpu4)+32*v(gpu5))/(v(gpu6)+1e-3))
bpd x vss i = v(x) * (v(gpd5)/{vdd}) *
+ (0.02 + 0.001*(v(gpd0)+2*v(gpd1)+4*v(gpd2)+8*v(gpd3)+16*v(gpd4))/(v(gpd5)+1e-3))
rs x pad 20
cx x vss 50f
.ends slvs_drv

* lpdrv: 400 Ohm to the level of d while en is high, open while en is low
.subckt lpdrv d en pad vdd vss
bo pad vss i = (v(pad) - {vdd} * (v(d) > {vdd/2})) / 400 * (v(en) > {vdd/2})
cp pad vss 40f
.ends lpdrv

* vsdac: vref = 50 mV + 12.903 mV x code while en is high
.subckt vsdac iref code0 code1 code2 code3 code4 en vref vdda vss
rin iref vss 10k
bref vref vss v = (v(en) > {vdd/2}) * (0.05 + 0.012903*((v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2})
+ + 4*(v(code2)>{vdd/2}) + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2})))
.ends vsdac

* vsamp: an ideal unity-gain stage (output = inp; inn unused)
.subckt vsamp inp inn out en vdda vss
eo out vss inp vss 1
rinn inn vss 1g
.ends vsamp

* vspass: Vs follows g through 0.2 Ohm, with the 50 pF decap; dummy 200 Ohm while ld is high
.subckt vspass g vs ld cal en vdda vss
eo vs0 vss g vss 1
ro vs0 vs 0.2
cvs vs vss 50p
bld vs vss i = v(vs) / 200 * (v(ld) > {vdd/2}) * (v(cal) < {vdd/2}) + v(vs) / 266 * (v(ld) > {vdd/2}) * (v(cal) > {vdd/2})
.ends vspass

* calcmp: an unlatched comparison, enough while calibration is off.
.subckt calcmp inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdda vss
bq qi vss v = v(vdda) * (v(inp) > v(inn))
rq qi q 1k
.ends calcmp

* calrep: off, as in HS.
.subckt calrep vs pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 half en sel swap az calp caln inp inn vdda vss
rp calp vss 1meg
rn caln vss 1meg
ri inp vss 1meg
rj inn vss 1meg
.ends calrep

* ser2to1: the RTL 2:1 stage's behaviour. rstn synchronised by two flops on ck (asynchronous assert);
* wclk = ck/2 (toggle flop, held low in reset); at the ck edge where wclk rises the word w is captured
* (b <= w[7:0], hold w[15:8]); at the next edge b <= w[15:8].
.subckt ser2to1 ck rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 b0 b1 b2 b3 b4 b5 b6 b7 wclk vdd vss
a1 [ck rstn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd] [dck drstn dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 dhi] bh_adc
ainv drstn drst bh_inv
as1 dhi dck null drst ds1 null bh_dff
as2 ds1 dck null drst ds2 ds2n bh_dff
at dtn dck null ds2n dt dtn bh_dff
ati dt dtinv bh_inv
ab0a [dw0 dtinv] mb0a bh_and
ab0b [dwr8 dt] mb0b bh_and
ab0o [mb0a mb0b] mb0 bh_or
ab0f mb0 dck null null db0 null bh_dff
aw8a [dw8 dtinv] mw8a bh_and
aw8b [dwr8 dt] mw8b bh_and
aw8o [mw8a mw8b] mw8 bh_or
aw8f mw8 dck null null dwr8 null bh_dff
ab1a [dw1 dtinv] mb1a bh_and
ab1b [dwr9 dt] mb1b bh_and
ab1o [mb1a mb1b] mb1 bh_or
ab1f mb1 dck null null db1 null bh_dff
aw9a [dw9 dtinv] mw9a bh_and
aw9b [dwr9 dt] mw9b bh_and
aw9o [mw9a mw9b] mw9 bh_or
aw9f mw9 dck null null dwr9 null bh_dff
ab2a [dw2 dtinv] mb2a bh_and
ab2b [dwr10 dt] mb2b bh_and
ab2o [mb2a mb2b] mb2 bh_or
ab2f mb2 dck null null db2 null bh_dff
aw10a [dw10 dtinv] mw10a bh_and
aw10b [dwr10 dt] mw10b bh_and
aw10o [mw10a mw10b] mw10 bh_or
aw10f mw10 dck null null dwr10 null bh_dff
ab3a [dw3 dtinv] mb3a bh_and
ab3b [dwr11 dt] mb3b bh_and
ab3o [mb3a mb3b] mb3 bh_or
ab3f mb3 dck null null db3 null bh_dff
aw11a [dw11 dtinv] mw11a bh_and
aw11b [dwr11 dt] mw11b bh_and
aw11o [mw11a mw11b] mw11 bh_or
aw11f mw11 dck null null dwr11 null bh_dff
ab4a [dw4 dtinv] mb4a bh_and
ab4b [dwr12 dt] mb4b bh_and
ab4o [mb4a mb4b] mb4 bh_or
ab4f mb4 dck null null db4 null bh_dff
aw12a [dw12 dtinv] mw12a bh_and
aw12b [dwr12 dt] mw12b bh_and
aw12o [mw12a mw12b] mw12 bh_or
aw12f mw12 dck null null dwr12 null bh_dff
ab5a [dw5 dtinv] mb5a bh_and
ab5b [dwr13 dt] mb5b bh_and
ab5o [mb5a mb5b] mb5 bh_or
ab5f mb5 dck null null db5 null bh_dff
aw13a [dw13 dtinv] mw13a bh_and
aw13b [dwr13 dt] mw13b bh_and
aw13o [mw13a mw13b] mw13 bh_or
aw13f mw13 dck null null dwr13 null bh_dff
ab6a [dw6 dtinv] mb6a bh_and
ab6b [dwr14 dt] mb6b bh_and
ab6o [mb6a mb6b] mb6 bh_or
ab6f mb6 dck null null db6 null bh_dff
aw14a [dw14 dtinv] mw14a bh_and
aw14b [dwr14 dt] mw14b bh_and
aw14o [mw14a mw14b] mw14 bh_or
aw14f mw14 dck null null dwr14 null bh_dff
ab7a [dw7 dtinv] mb7a bh_and
ab7b [dwr15 dt] mb7b bh_and
ab7o [mb7a mb7b] mb7 bh_or
ab7f mb7 dck null null db7 null bh_dff
aw15a [dw15 dtinv] mw15a bh_and
aw15b [dwr15 dt] mw15b bh_and
aw15o [mw15a mw15b] mw15 bh_or
aw15f mw15 dck null null dwr15 null bh_dff
ao [db0 db1 db2 db3 db4 db5 db6 db7 dt] [b0 b1 b2 b3 b4 b5 b6 b7 wclk] bh_dac
.ends ser2to1
