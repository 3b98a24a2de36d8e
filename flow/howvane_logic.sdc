set ref_period  6.667
set div8_period 3.333

# CLOCKS
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div8 -period $div8_period [get_ports div8]

# The slip pulses clock the catch flop, at most once a reference period.
create_clock -name slip -period $ref_period [get_ports slip]

# The logic clock is the divider flop's own output, which also leaves the block as clk_logic.
# The bus is timed against the forwarded copy at the port.
create_generated_clock -name clk_logic -source [get_ports ref_clk] -divide_by 2 \
  [get_pins {clocks.clk_logic$_DFF_PN0_/Q}]
create_generated_clock -name clk_logic_port -source [get_pins {clocks.clk_logic$_DFF_PN0_/Q}] \
  -combinational [get_ports clk_logic]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# REGISTER BUS
# A host drives addr, wdata and we from the falling edge of clk_logic and samples rdata on it,
# so every bus path gets half a cycle. The host's own share is 3 ns of it on each side.
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk_logic_port -clock_fall -max 3.0 $bus_inputs
set_input_delay -clock clk_logic_port -clock_fall -min 0.0 $bus_inputs
set_output_delay -clock clk_logic_port -clock_fall -max 3.0 [get_ports {rdata[*]}]
set_output_delay -clock clk_logic_port -clock_fall -min -3.0 [get_ports {rdata[*]}]

# ANALOG CONTROLS AND STATUS
# They must settle within the logic cycle that sets them.
set controls [get_ports {band[*] trim[*] vco_en cp_en preset bias_en lock lol cal_done cal_fail}]
set_output_delay -clock clk_logic_port -max 0.0 $controls
set_output_delay -clock clk_logic_port -min 0.0 $controls

# RESET
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]

# CROSSINGS
# Every path between clock domains goes through a two-flop synchroniser, so it is bounded to one
# div8 period with no hold check. The same holds for rst_n, which is asynchronous.
set logic_clocks [get_clocks {clk_logic clk_logic_port}]
foreach {from to} [list \
    $logic_clocks [get_clocks {div8 slip}] \
    [get_clocks {div8 slip}] $logic_clocks \
    [get_clocks ref_clk] [get_clocks div8]] {
  set_max_delay $div8_period -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}
set_max_delay $div8_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The count words are read only after both done toggles have come back through their
# synchronisers, at least one logic cycle after the last count.
set_max_delay [expr {2 * $ref_period}] -ignore_clock_latency \
  -from [get_cells {counter.count_rise* counter.count_fall*}] -to [get_cells {counting_window.count*}]
