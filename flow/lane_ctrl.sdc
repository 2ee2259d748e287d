# CLOCK
# TxWordClkHS is wclk from ser2to1, CLK[7] divided by two.
create_clock -name wclk -period 6.4 [get_ports TxWordClkHS]
set_clock_uncertainty -setup 0.10 [get_clocks wclk]
set_clock_uncertainty -hold 0.05 [get_clocks wclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set core_inputs [get_ports {TxDataHS* TxRequestHS TxUlpsEsc reg_wr reg_addr* reg_wdata*}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports TxWordClkHS]
set_load 0.010 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival wclk]

# The core sits beside the lane and launches the PPI and register inputs from its own wclk registers. The register
# read is combinational, so the core's launch and capture share one period with reg_addr to reg_rdata.
set_input_delay {*}$outside -max 1.5 $core_inputs
set_input_delay {*}$outside -min 0.1 $core_inputs

# cmp_q follows the rise of cmp_ck by the flop's clock-to-output and output buffer (0.7 ns at slow), the
# comparator's decision (1.40 ns at ss) and the wires both ways. It moves again only after cmp_ck falls on the
# capturing edge, and it reaches one flop, zcal's answer.
set_input_delay {*}$outside -max 2.2 [get_ports cmp_q]
set_input_delay {*}$outside -min 0.2 [get_ports cmp_q]

# The word is captured by ser2to1 on the CLK[7] edge that raises wclk, which comes ahead of this block's clock by
# ser2to1's clock-to-output and the tree here (0.8 ns at slow). The budget covers both and the capturing flop's setup.
set_output_delay {*}$outside -max 2.0 [get_ports word*]
set_output_delay {*}$outside -min 0.0 [get_ports word*]

set core_outputs [get_ports {TxReadyHS Stopstate reg_rdata* cal_done cal_err vs_timeout}]
set_output_delay {*}$outside -max 1.5 $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs

# The codes and enables go to the analog blocks, which take them outside HS or a comparison later.
set analog_outputs [get_ports {vsc* pu* pd* hs_en lp_en lp_p lp_m reg_en reg_ld cal_en cal_sel cal_swap cal_az cal_half cmp_ck cmp_trim*}]
set_output_delay {*}$outside -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# RESET
# rstn is asynchronous and only clears the two synchroniser flops, so it gets a bound of one period and no hold check.
set_max_delay 6.4 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]
