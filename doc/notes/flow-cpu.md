# Flow: CPU time of detailed routing

Detailed routing is most of the CPU time of `make flow`. On the present RTL (about 5,900 cells after synthesis,
6,100 nets, a 483 um square die at 40 % utilisation with a free site beside every cell) it took 980 of the
1,250 CPU-s of the whole flow with two threads. Its first pass ended with 2,528 violations, and three more passes
were needed to clear them. Of the 896 left after the second pass, 873 were shorts and spacing errors on Metal2.

Metal2 is where the detailed router reaches every cell pin, and the global router had put its own long vertical
runs there as well. With the uniform adjustment of 0.3, global routing used 41 % of Metal2's capacity and 34 % of
Metal3's, against 5 % of Metal4 and 2 % of Metal5, so the pin access had to be fitted between these wires.

We now reserve most of Metal2 and Metal3 in the global router (flow/fastroute.tcl). Their capacity is reduced by
85 % and 65 %, and Metal4 and Metal5 keep all of theirs. The routes move up. Metal2 carries 54 mm of the routed
wire instead of 118 mm, Metal4 and Metal5 carry 81 mm and 44 mm instead of 20 mm and 7 mm, and the total is
266 mm against 269 mm. The first pass ends with 1,038 violations and the second with 83. Detailed routing takes
330 to 380 CPU-s, and the whole flow less than half of its former CPU time. Placement and the clock tree are
unchanged, since the adjustment is read by global routing only.

## Runs

Each run is `make -C $FLOW_HOME DESIGN_CONFIG=<config> NUM_CORES=2 WORK_HOME=<run folder> finish`, which is
`make flow FLOW_CORES=2` without the picture. The config includes flow/config.mk and sets the change of its row.
CPU-s are user plus sys of the whole make. The machine carried other jobs at the time (load 2 to 6 on 8 cores), so
a run measured twice differs by up to 15 %. Both measurements are given for the old and the chosen settings, and
each pair ran side by side in the second case.

Slack is given twice. The flow's own worst setup slack comes from its final report (both Liberty corners in one
session). The setup and hold columns are `python3 benches/flow.py --results <run>/results/... --drc-dir <run>/drc`
on the run's routed block, which is what rows flow_setup (slow Liberty) and flow_hold (fast Liberty) read. DRC is
the kit's KLayout deck run as `make flow-drc` runs it (`benches/flow.py --run-drc`) into the run's own folder.

| run | change | wall (min:s) | CPU-s | first pass violations | detailed routing CPU-s | flow setup slack (ns) | setup / hold (ns) | DRC markers |
|---|---|---|---|---|---|---|---|---|
| old | adjustment 0.3 on Metal2 to Metal5 | 11:46, 13:45 | 1,247, 1,455 | 2,528 | 979, 1,158 | 0.22 | 0.081 / 0.074 | 0 |
| area mapping | old, and ABC_AREA = 1 | 14:54 | 1,460 | 2,566 | 1,177 | 0.17 | 0.009 / 0.072 | 0 |
| chosen | Metal2 0.85, Metal3 0.65, Metal4 and Metal5 0 | 6:12, 7:13 | 594, 687 | 1,038 | 331, 384 | 0.41 | 0.304 / 0.073 | 0 |
| further up | Metal2 0.9, Metal3 0.75, Metal4 and Metal5 0 | 6:33 | 635 | 1,173 | 376 | 0.31 | 0.222 / 0.074 | 0 |
| denser | chosen, CORE_UTILIZATION 50, PLACE_DENSITY 0.72 | 6:34 | 634 | 1,201 | 385 | 0.20 | 0.085 / 0.066 | 0 |
| even spread | chosen, PLACE_DENSITY 0.52 | 6:19 | 616 | 1,159 | 354 | 0.23 | 0.083 / 0.073 | 0 |
| no padding | chosen, no free site beside the cells | 9:07 | 931 | 1,200 | 593 | 0.41 | 0.219 / 0.067 | 0 |

Before the full runs, the adjustment was screened on the old run's clock tree database, with global and detailed
routing only (`do-5_1_grt do-5_2_route`, the adjustment given through PRE_GLOBAL_ROUTE_TCL):

| Metal2 / Metal3 / Metal4 / Metal5 | first pass violations | detailed routing CPU-s |
|---|---|---|
| 0.3 / 0.3 / 0.3 / 0.3 (old) | 2,528 | 1,027 |
| 0.6 / 0.4 / 0.1 / 0.1 | 1,428 | 694 |
| 0.75 / 0.5 / 0 / 0 | 1,211 | 438 |
| 0.85 / 0.65 / 0 / 0 | 1,038 | 400 |

## Choice

We keep 0.85, 0.65, 0 and 0 with the old floorplan and placement. The variations on top of it stayed within the
spread of the measurements, and without the padding the pin access alone took four times as long. The area
mapping gives more and smaller cells, so it routes no faster and leaves only 9 ps of setup slack. With the chosen
settings the worst setup path is still the register read (reg_addr to reg_rdata), now with 0.30 ns to spare, and
hold is unchanged. The global router's antenna repair now places one diode, against four with the old settings.
