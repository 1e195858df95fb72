current_design decimator

set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n mode chop_en conv_len*}]

# v is valid from the comparator's decision, about 101 ns after clk rises, until the precharge
# 2.5 ns after the next rising edge (ff_cold), so hold is checked against 2 ns
set_input_delay -max 105 -clock clk [get_ports v]
set_input_delay -min 2 -clock clk [get_ports v]

# rst must settle within phi1, 90 ns after the rising edge, before the integrators take charge in phi2
set_output_delay [expr {$period - 90}] -clock clk [get_ports rst]

# integrator1 latches chop some 20 ns into phi1 (ff_cold) and flips its choppers then, so chop
# must settle within 10 ns of the rising edge
set_output_delay [expr {$period - 10}] -clock clk [get_ports chop]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {data* valid}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
