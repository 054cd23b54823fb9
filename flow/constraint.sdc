# tektrs_ctrl: the 25 MHz pump clock, the pins' budgets and a 5% derate.
current_design tektrs_ctrl

set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Inputs from the chip's logic (en, tx, rst_n) and from the pump (dnw_ok, its
# comparator; dnw_hold, its timer). All are asynchronous to clk in use, each met by a
# synchroniser or a gate; the budgets below time them as if launched by clk, half a
# period at most.
set inputs [list [get_ports en] [get_ports tx] [get_ports rst_n] [get_ports dnw_ok] \
                 [get_ports dnw_hold]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max [expr 0.5 * $period] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs to the gate drivers, the pump and the READY pin: a quarter period.
set outputs [all_outputs]
set_load 0.010 $outputs
set_output_delay -clock clk -max [expr 0.25 * $period] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
