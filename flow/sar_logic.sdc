# CLOCK
# The bench's 1 ns edges take 0.6 ns between the Liberty's 20% and 80% points.
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.6 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS
# An up or dn output drives one cdac_switch input inverter, pfet 2/0.15 and
# nfet 1/0.15. Its 0.45 um2 of gate is about 3.7 fF, taken as 7 fF for the
# Miller charge while it switches. sample and cmp_en drive the A pins of
# buf_2 (1.73 fF) and buf_1 (2.10 fF) in sar_core. Each also carries 20 fF
# of wire, 200 um of met2 as in sar_core's estimates. The host's load on dout
# and eoc is not known and is taken as 30 fF.
set plate_outputs [get_ports {up_p[*] dn_p[*] up_n[*] dn_n[*]}]
set control_outputs [get_ports {sample cmp_en}]
set host_outputs [get_ports {dout[*] eoc}]
set_load 0.027 $plate_outputs
set_load 0.022 [get_ports sample]
set_load 0.023 [get_ports cmp_en]
set_load 0.030 $host_outputs

# ARRAY OUTPUTS
# Every flop is clocked on the falling edge, and the array needs 25 ns of the
# 31.25 ns low half-period, so these outputs are due 3 ns after the edge.
set_output_delay [expr {$period - 3.0}] -max -clock clk -clock_fall $plate_outputs
set_output_delay [expr {$period - 3.0}] -max -clock clk -clock_fall $control_outputs
set_output_delay 0.0 -min -clock clk -clock_fall $plate_outputs
set_output_delay 0.0 -min -clock clk -clock_fall $control_outputs

# HOST OUTPUTS
# The host takes dout a cycle after it moves, on the rising edge of eoc.
set_output_delay [expr {$period / 2.0}] -max -clock clk -clock_fall $host_outputs
set_output_delay 0.0 -min -clock clk -clock_fall $host_outputs

# COMPARATOR
# cmp comes from the nand2_1 SR latch at most about 5 ns after the rising
# edge that fires CLK1, and is held until the next one.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_input_delay 5.0 -max -clock clk [get_ports cmp]
set_input_delay 0.5 -min -clock clk [get_ports cmp]

# RESET
# rst_n is asynchronous. Its release is timed by the two synchronising flops,
# and every other flop it reaches leaves reset into the same hold state, so
# the path is false.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]
