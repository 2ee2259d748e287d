# Logic testbench: races and simulator limits

These were faults of the testbench, met while bringing up tb/lane_ctrl_tb.sv on Icarus Verilog 13.

- The far-end deserialiser read rx_bit on the rising edge of rx_clk, the edge on which the receiver model writes it
  with a blocking assignment. The order of the two processes changed from event to event, and the words held doubled
  and dropped bits. rx_bit is now taken on the falling edge.
- Back-to-back bursts disarmed and re-armed the far-end aligner in the same time step, so it kept the previous
  burst's lock and seeded the PRBS checker with zeros (half the bits counted as errors). The bench now waits two wclk
  after a burst.
- A `case` on a string variable gave "%cmp/u operand width mismatch" at run time, and the main case as an automatic
  task crashed vvp at start-up. The case is selected with if and else, and case_main is a static task.
- A function returning `$isunknown` of a concatenation reported every output as unknown. The reset test takes
  `$isunknown` of a vector that a continuous assignment builds. A copy of hsframe without the word's reset was caught
  by it (3 failures).
- The lane model times the calibration from reset only, so a recalibration started after about 23 us tripped its
  limit. The bench runs the recalibration right after the first calibration.
