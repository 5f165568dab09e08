# -----------------------------------------------------------------------------
# constraint.sdc: port timing of the control logic
# -----------------------------------------------------------------------------

current_design bielec_ctrl

# The logic has no clock. Every port is timed against a virtual clock of
# 10 MHz, with a fifth of the period outside on each side.
create_clock -name vclk -period 100

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
# EN and RANGE come from the host's standard cells. RDY leaves bielec_bias
# through a NOR of the nor2_1 size, and ACK through an inverter a little
# weaker than inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {EN RANGE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports RDY]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports ACK]

# Loads
# Gate capacitance of the receiving devices, plus about 50 um of wire to
# bielec_bias (BEN, REQ) or 100 um to the range switches in the core
set_load 0.010 [get_ports BEN]
set_load 0.015 [get_ports {SELA SELB}]
set_load 0.016 [get_ports REQ]

# Port delays
set_input_delay  -clock vclk -max 20 [all_inputs]
set_input_delay  -clock vclk -min 0  [all_inputs]
set_output_delay -clock vclk -max 20 [all_outputs]
set_output_delay -clock vclk -min 0  [all_outputs]
