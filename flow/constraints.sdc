# cal_sar on sg13g2_stdcell: the 500 kHz bench clock, port delays and a 5% derate

set period 2000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# input drivers
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# cmp moves only after the strobe edge, once the comparator's latch has decided, and then holds
# through precharge until the next strobe. The decision takes 12.9 ns (ff_hot) to 16.5 ns (ss_cold)
# at 2 mV overdrive. It is given half the period, for slower decisions near the threshold.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# rst_n is timed on the bench clock so that recovery and removal are checked, although a release
# anywhere in the cycle is safe (only count[0] moves at the first edge after it).
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Each output drives one sg13g2_buf_1 or sg13g2_buf_2 beside the analog blocks (2.8 fF at most
# for buf_2's input at the fast corner) over about 10 fF of wire, and must settle in half a cycle.
set_load 0.013 [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_max_fanout 8 [current_design]
