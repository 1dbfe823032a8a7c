current_design sulharmix_seq

# sequencer clock, 50 MHz at most
create_clock -name clk -period 20 [get_ports CLK]

set inputs [get_ports {RST_N SEN SDI}]
set outputs [get_ports {SDO ret_on[*] ret_off[*] mux_sel[*] gain_trim[*] phase_trim[*] sideband}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs

# selector gates and their wiring, an estimate
set_load 0.02 $outputs

# a quarter of the period is left outside on each side, and no hold credit is taken from the tester
set_input_delay -clock clk -max 5 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 5 $outputs
set_output_delay -clock clk -min 0 $outputs

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
