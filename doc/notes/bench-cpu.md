# CPU of the regulator, mismatch and pad-side benches

In the last two-core CI run these five benches took 1,682 CPU-s over their corners and samples: vsdac 432,
modechange 352, calmc 336, hsentry 289 and serpath 273. We read where each one spends its time from ngspice's own
statistics (`rusage all` on copies of the decks that signoff wrote) and cut only work that no figure reads. Every
corner, sample, bit and measurement is kept.

The before and after runs are `signoff sim signoff/crislane.toml BENCH --corner C -j 1` of commit 17cfacf and of
the change, started together on an otherwise idle 8-core machine. CPU-s is the user and system time of the whole
`signoff sim`. Runs of the same deck on this machine spread by 10 to 30 %, so the iteration and time-point counts
are the firmer measure.

| bench | where the time went | change | CPU-s at tt, before / after | figures |
|---|---|---|---|---|
| vsdac | 745-point DC sweep a sample, with gmin stepping from scratch 3 to 8 times a sample | 12 points a code, dump-switch inverters guided between codes, nodesets and an extra point at code 0 | 91.3 / 45.7 (30 samples) | equal, except the smallest step, which now matches a reltol=1e-7 run |
| calmc | comparator decisions (about 60 %) and the replica and driver tables (30 %) | the pull-up MSB's step over three sweep points | 195.6 / 189.3 (10 samples) | equal, every printed line |
| hsentry | 50 ps steps through 200 ns of static HS-0 | 500 ps steps, 50 ps breakpoints for 25 ns after the edge | 40.8 / 28.9 | equal to their printed precision, the dip 0.12 mV nearer a 10 ps run |
| modechange | LP edges at 200 ps steps, gmin-stepped operating point | none | 56.9 | unchanged deck |
| serpath | device evaluation at 10 ps steps over the whole 45 ns | none | 74.9 | unchanged deck |

## vsdac

Each sample sweeps the regulator's code from 0 to 31 in one DC analysis. At 24 points a code the sweep still went
through dynamic gmin stepping about 3 times a sample at tt and 8 at ff. ngspice solves such a point again from
scratch, which costs 600 to 800 Newton iterations, as much as 150 ordinary points. The first point always went
through it, because the amplifier's self-biased references start from zero current.

The other episodes came from the DAC's switches. While a bit ramps, its steering switch conducts backwards into the
dump switch and pulls vref down, by up to 260 mV at code 30. At high codes the switch node then floats up to vdda
until the steering switch takes over. The dump-switch inverter's output and the switch node cross the rails within
one or two sweep points, and Newton from the point before does not always follow. Fewer points a code made it worse
(76 episodes over the 30 tt samples at 12 points, 103 at 8), and points packed around mid-rail did not help.

We changed the path, not the circuit.

- Between codes each inverter output is pulled through 100 Ohm towards the inverse of its input's ramp. The pull is
  exactly zero at every code, where Vs is read. With it 12 points a code are enough.
- Nodesets at the code-0 solution of tt solve the first point without gmin stepping. An extra point at code 0 then solves
  code 0 again from the first, because the nodeset solution alone read Vs at code 0 10.8 uV low.
- The deck fails if a guide drives no inverter. With renamed cb nets each guide sat alone on a new net, and Vs at
  code 31 came out 14 uV off.

| corner | Newton iterations, 30 samples | gmin stepping episodes | analysis time (s) | CPU-s |
|---|---|---|---|---|
| tt | 144,438 / 44,968 | 90 / 1 | 74.0 / 27.5 | 91.3 / 45.7 |
| ss | 143,927 / 43,327 | 98 / 0 | 53.7 / 17.5 | 66.9 / 30.5 |
| ff | 230,673 / 48,484 | 229 / 5 | 114.6 / 27.6 | 130.9 / 44.7 |

The ff CPU-s come from a pair run while the machine was busier.

| corner | figure, 30 samples (mV) | before | after |
|---|---|---|---|
| tt | step_min_mv | 11.8442 .. 12.7913 | 11.8442 .. 12.7917 |
| tt | lo_err_mv | -2.18327 .. 4.20614 | -2.18327 .. 4.20614 |
| tt | hi_err_mv | -3.52374 .. 7.63559 | -3.52374 .. 7.6356 |
| tt | vs27_mv | 395.392 .. 405.884 | 395.392 .. 405.884 |
| ss | step_min_mv | 11.8176 .. 12.6925 | 11.8101 .. 12.6856 |
| ss | lo_err_mv | -2.05038 .. 4.11458 | -2.05038 .. 4.11458 |
| ss | hi_err_mv | -6.48994 .. 3.97424 | -6.48994 .. 3.97424 |
| ff | step_min_mv | 11.8213 .. 12.8455 | 11.8213 .. 12.8455 |
| ff | lo_err_mv | -1.61198 .. 5.13495 | -1.61197 .. 5.13495 |
| ff | hi_err_mv | -1.59495 .. 10.4636 | -1.59495 .. 10.4636 |

Vs at codes 0 and 31 agrees within 0.02 uV in every sample, and at code 27 to its printed 1 uV. The smallest step
moved by up to 1.5 uV at tt and 7.7 uV at ss, so the ss minimum in the results table reads 11.81 mV instead of
11.82. The old path had not converged there. Against a run of the old path at reltol=1e-7, it read every even code 1
to 7.5 uV high at ss (most at codes 8, 16 and 24, which are reached by falling bits), while the new path agrees
within 0.01 uV at every code. The reltol=1e-7 runs of samples tt 1, 4, 22, 29, 30 and ss 4, 16 give exactly the new
smallest step.

## calmc

One sample at tt spends about 12 s in the 38 comparator decisions (5,510 time points at the comparator's 20 ps
step, each decision from its own operating point), 6 s in the DC tables of replica and driver (256 states at
reltol=1e-6) and about 1.5 s loading the models, once for each circuit.

The tables went through gmin stepping at the first point and at the pull-up MSB's step in each half state, where 32
units of replica and driver switch within one sweep point. That step now takes three points. Over the 10 samples
the tables took 30,620 Newton iterations instead of 36,198, with 14 gmin stepping episodes instead of 34. Every line
of every sample's output is unchanged (trim codes, residual thresholds, replica codes and rpu_ohm 49.468 .. 50.576
Ohm).

A 40 or 80 ps maximum step in the comparator decisions cut their time points by 40 to 50 % but changed the
decisions (at 80 ps the trim SAR of sample 1 ended at code 32 instead of 78), so they keep the comparator bench's
step.

## hsentry

The deck ran 208.6 ns at a 50 ps maximum step (4,210 time points), most of it HS-0 with nothing switching. The
operating point (gmin stepping, 1,405 iterations) and the driver's code search take about 5 and 7 s of each run.

The step may now grow to 500 ps, and breakpoints every 50 ps hold it fine for 25 ns after hs_en, past the recovery
at ff (19.2 ns). That leaves 2,629 time points. We compared both decks with the old deck at a 10 ps step.

| corner | figure | 50 ps step (before) | after | 10 ps step |
|---|---|---|---|---|
| tt | vs_err_mv | 0.0319157 | 0.0319046 | 0.0319078 |
| tt | dip_mv | 45.9491 | 45.8297 | 45.8278 |
| tt | recover_ns | 6.96899 | 6.96897 | 6.96873 |
| ss | vs_err_mv | 0.0312972 | 0.0312753 | 0.031316 |
| ss | dip_mv | 44.0628 | 43.9973 | 44.0092 |
| ss | recover_ns | 11.8596 | 11.8589 | 11.8588 |
| ff | vs_err_mv | 0.00377702 | 0.00377223 | 0.00377488 |
| ff | dip_mv | 46.9737 | 46.8363 | 46.8226 |
| ff | recover_ns | 19.2209 | 19.2206 | 19.2183 |

The codes, rx_sync_mv and vs_final_mv are unchanged, except vs_final_mv at tt, which moved by 0.01 uV across a
rounding edge and prints 400.494 instead of 400.495. CPU-s before and after were 40.2 and 31.0 at ss, and 48.5 and
37.4 at ff. The row figure vs_err_mv holds to the results table's three digits at tt and ss. At ff the 10 ps run
lies on the rounding edge (0.0037749 mV), and the table's 0.00378 becomes 0.00377. A source-stepping operating point
took 226 iterations instead of 1,405 but moved vs_err_mv by 0.12 uV at tt, so the operating point is left as it was.

## modechange and serpath

Neither deck changed.

modechange runs 405 ns at a 200 ps maximum step with 50 ps breakpoints for 3 ns after each change. That is 4,150
time points and 10,473 iterations, about 50 s. The operating point takes 2,000 iterations of gmin stepping (9 s),
and the driver's code search 7 s. The 154 ns of HS-0 take 770 points at the maximum step. We tried two cuts and
kept neither.

- A 400 ps maximum step moved the LP edges by up to 32 ps (mode_lp_edge_min 18.05 to 18.08 ns) and lp_low_mv from
  6.280 to 6.278 mV.
- A source-stepping operating point took 238 iterations and kept every figure of the results table, but moved
  vs_stop_mv by 2.4 uV and vs_sync_err_mv by 16 uV.

serpath runs 45 ns at a 10 ps maximum step, 5,255 time points and 18,373 iterations, and spends 64 of its 70 s
evaluating devices. Its measurements cover the whole run (power over 12.8 to 38.4 ns, the last serial bit at
44 ns), so the step and the span stay. KLU saved about 2 % and moved cross_dev_mv by 7 uV.
