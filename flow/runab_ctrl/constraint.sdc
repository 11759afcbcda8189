current_design runab_ctrl

# virtual clock
# sel1, sel0 and en come from registers of the 100 MHz core logic. Each side keeps 30 % of the
# period, the inputs for the launching register and its wiring, the outputs for the level
# shifters into the 3.3 V switch drives.
set clk_period 10.0
set io_fraction 0.3
create_clock -name core_clock -period $clk_period

set io_delay [expr {$clk_period * $io_fraction}]
set_input_delay $io_delay -clock core_clock [all_inputs]
set_output_delay $io_delay -clock core_clock [all_outputs]

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
