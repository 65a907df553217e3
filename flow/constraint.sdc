# ready_timer on CLK32K

current_design ready_timer

# clock
set clk_period 30517.578
create_clock -name CLK32K -period $clk_period [get_ports CLK32K]

# drivers and loads of the always-on domain
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CYCLES and READY
# The always-on domain drives CYCLES from straps or a register on CLK32K, and
# captures READY in a register on CLK32K. Its logic gets half of the period on
# either side. The least input delay is a flop's fastest clock-to-output there
# with its wire, and the receiving flop is taken to need no hold time.
set io_max [expr {0.5 * $clk_period}]
set_input_delay -clock CLK32K -max $io_max [get_ports {CYCLES[*]}]
set_input_delay -clock CLK32K -min 0.2 [get_ports {CYCLES[*]}]
set_output_delay -clock CLK32K -max $io_max [get_ports READY]
set_output_delay -clock CLK32K -min 0 [get_ports READY]

# EN and RST_N
# Both only clear the flops, through their AND gate, and come from outside the
# CLK32K domain. The release is taken by the two-flop synchroniser, and every
# other flop holds its cleared value until sync[1] rises two edges later, so
# removal is not checked and recovery is replaced by a bound of 1 us from the
# port to every flop, well inside one period.
set async_inputs [get_ports {EN RST_N}]
set_input_delay -clock CLK32K 0 $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 1000

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
