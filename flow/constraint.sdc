# boucla_ctrl, 20 MHz on clk

current_design boucla_ctrl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Library derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# comp_hi and comp_lo answer a strobe that this block sends, and the strobe
# register, the level shifter, the comparator and its SR latch must all act
# within the one clock that ends the strobe. We leave the outside 40 % of the
# period (20 ns) for that round trip, and hold comp_ov and the sequencer's
# start, cds, pd and rst_n to the same budget. The minimum of 0 is safe for the
# latches, which move only after a strobe edge, and for a sequencer on the same
# clock.
set inputs [list [get_ports comp_hi] [get_ports comp_lo] [get_ports comp_ov] \
    [get_ports start] [get_ports cds] [get_ports pd] [get_ports rst_n]]
set_input_delay -max [expr {0.4 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# Outputs
# The clock of break between two switches on one node holds only if every
# switch has moved early in its clock, so the level shifters and the switch
# gates behind them get 30 % of the period (15 ns). en, sig, code and valid
# get the same budget.
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Level shifter input and its wire
set_load 0.02 [all_outputs]
