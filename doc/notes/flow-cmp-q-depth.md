# Flow: setup miss behind cmp_q

**Seen.** Every setup violation of the routed logic at the slow Liberty corner starts at cmp_q. Worst setup slack
in three runs of the flow (slow and fast Liberty in one session during repair, 5 % derates):

| run | cmp_q budget | after the clock tree | after global routing | routed, bench flow |
|---|---|---|---|---|
| first, `make flow` | 3.0 ns | -1.21 ns, stopped by hand | not reached | - |
| second, FLOW_VARIANT=v2, all failing endpoints repaired | 2.2 ns | -0.64 ns | -0.86 ns, stopped by hand | - |
| third, FLOW_VARIANT=v3 TNS_END_PERCENT=10 (the committed flow/config.mk) | 2.2 ns | -0.27 ns | -0.69 ns | -0.42 ns |

The first two columns are OpenROAD's estimates. The last is `python3 benches/flow.py` on the routed block, slow
Liberty alone with 11 % more RC. In a scratch OpenSTA session on the placed block of the second run (slow Liberty,
placement parasitics, ideal clock) the worst slack was -1.02 ns, and +0.30 ns with the paths from cmp_q set false.
Nothing else is near the limit.

**Cause.** In zcal, cmp_q enters `ones_total = ones + cmp_q`, then the majority compare against `reps_total`, then
the next state of the SAR, the trim and the table. That is 14 cells in series, 4.4 ns at the slow corner before
repair. The comparator's answer reaches the pin 2.2 ns after the mean clock arrival. cmp_ck leaves the block 0.74 ns
after it (flop and output buffer, second run after the clock tree), calcmp decides in 1.40 ns at ss, and the wires
take about 0.1 ns. That leaves 3.9 ns of the 6.4 ns period for the cone, less the 5 % derate. Sizing, buffering
and cloning in the flow's repair recover only part of the gap.

**Fix.** None in the flow. The RTL must shorten the cone behind cmp_q, for example by computing the next state
for both answers from registered values and selecting with cmp_q in the last gate, which keeps every wclk count.
Taking cmp_q into a flop first would also close timing, but it adds a wclk to every comparison and changes the
calibration time in doc/logic.md. Until then the row flow_setup stays pending.

Setup repair is limited to the worst 10 % of the failing endpoints (TNS_END_PERCENT). Repairing all 287 took
644 s in the clock tree stage of the second run and did not end better.

**Fourth attempt, in the RTL.** zcal now forms both outcomes of the decision count from registers
(`{ones + 1, 0} > reps_total` and `{ones, 0} > reps_total`, and the same for the rounding count) and lets cmp_q
select between them, which takes the adder and the compare out of the path. The logic bench and the reset test
give the same figures as before (2789 wclk of calibration, 0 failures). A scratch run of the flow with this RTL
and the settings of the first runs (40 % utilisation, a site of padding) reached -0.61 ns after the repair at
global routing. The worst path still starts at cmp_q and now runs 13 cells, the SAR's branch selection and the
next comparison's settle count, into calibration.settle_count. A further cut needs the whole next state computed
for both answers, the first fix above.

**Fifth attempt, the fix.** zcal now takes cmp_q into one flop (answer) on the edge that lowers cmp_ck and uses it
on the next edge, so the pin times a single flop's setup and a late answer near balance can upset only that flop.
The extra wclk a decision (about 500 wclk, reset to ready 21.45 us against 20 in the model) is won back by
windowed searches after code 0: the auto-zero searches 5 bits around the last code's trim and the pull-up SAR 4
bits around the last code's result, and a result on a window's edge searches again in full (doc/logic.md). The
logic bench gives 2752 wclk of calibration and 17.99 us from reset to ready, 0 failures. `make flow FLOW_CORES=4`
on this RTL (9 min 20 s wall, 1,420 CPU-s) reached +0.05 ns after the clock tree's repair (15 endpoints, one cell
resized) and reported a worst setup slack of +0.22 ns when finished. Sign-off's figure is bench flow's row
flow_setup.
With the global-routing settings of doc/notes/flow-cpu.md the two-core clean-clone CI run of 3f73954 read +0.304 ns
(flow_setup) and +0.073 ns (flow_hold), 0 DRC markers.
