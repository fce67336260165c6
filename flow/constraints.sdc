# Ferry-TXclock calibration logic constraints (ps, fF)

current_design ferry_ctrl

# Reference and bus clocks
set ref_period 4000
set bus_period 10000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pclk -period $bus_period [get_ports pclk]

# The fastest ring that runs while the logic counts is about 9 GHz (band 4 at the middle
# tap at ff, the band search's first step), so the divider outputs are timed at 11.1 GHz.
set ring_period 90
create_clock -name div4 -period [expr {4 * $ring_period}] [get_ports div4]
create_clock -name div16 -period [expr {16 * $ring_period}] [get_ports div16]
create_clock -name fb -period [expr {32 * $ring_period}] [get_ports fb]

# Every crossing between these clocks passes a two-stage synchroniser. The divider
# counts cross as Gray codes, and the bus settings are written with CTRL.run clear.
set_clock_groups -asynchronous \
    -group ref_clk -group pclk -group div4 -group div16 -group fb

# Use the routed tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Budget a fifth of the period outside the block at each port. The bus master and
# the analog blocks sit beside the logic, so three fifths is left for the block.
set io_share 0.2
set ref_inputs [get_ports pe]
set ref_outputs [get_ports {pe_clr en pfd_en settle band[*] code[*] sel[*] locked}]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay [expr {$io_share * $ref_period}] -clock ref_clk $ref_inputs
set_output_delay [expr {$io_share * $ref_period}] -clock ref_clk $ref_outputs
set_input_delay [expr {$io_share * $bus_period}] -clock pclk $bus_inputs
set_output_delay [expr {$io_share * $bus_period}] -clock pclk $bus_outputs

# The reset is released through a synchroniser in each domain, so only the
# synchronisers see it arrive and its own path carries no timing.
set_false_path -from [get_ports rst_n]

# Derate every cell and net 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
