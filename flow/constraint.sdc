# kuslo_ctrl timing constraints, flat netlist

# clocks
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]

# Before lock div_clk can run at the VCO's 4.8 GHz limit divided by 32, the rate the watchdog allows for.
create_clock -name div_clk -period 6.6 [get_ports div_clk]

set ref_period [get_property [get_clocks ref_clk] period]
set div_period [get_property [get_clocks div_clk] period]

# The two clocks are asynchronous. They get no clock groups, because a group would also drop the
# bounds below, and every path between them is one of the crossings at the end of this file.

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set clock_ports [get_ports {ref_clk div_clk}]
set data_inputs [get_ports {rst_n up_late dn_late vctrl_high vctrl_low reg_addr[*] reg_wdata[*] reg_write}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree is built, and
# from the ideal edge before it (at_mean_arrival gives "-clock ref_clk" there).
source /opt/signoff/sdc.tcl
set ref_budget [at_mean_arrival ref_clk]

# PFD late samplers
set late_flags [get_ports {up_late dn_late}]
set_input_delay {*}$ref_budget -max 1.0 $late_flags
set_input_delay {*}$ref_budget -min 0.0 $late_flags

# register bus
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay {*}$ref_budget -max [expr {$ref_period / 2}] $bus_inputs
set_input_delay {*}$ref_budget -min 0.0 $bus_inputs
set_output_delay {*}$ref_budget -max [expr {$ref_period / 2}] [get_ports {reg_rdata[*]}]
set_output_delay {*}$ref_budget -min 0.0 [get_ports {reg_rdata[*]}]

# analog controls and status
set control_outputs [get_ports {band[*] preset pll_en locked cal_fail}]
set_output_delay {*}$ref_budget -max [expr {$ref_period / 2}] $control_outputs
set_output_delay {*}$ref_budget -min 0.0 $control_outputs

# The vctrl comparators switch with no relation to either clock, and rst_n asserts without one.
# Each enters through a synchroniser or the reset synchronisers' own flops, so it gets a bound of
# one reference period and no hold check. The synchronised resets are timed as recovery and
# removal in their own domains.
set async_inputs [get_ports {vctrl_high vctrl_low rst_n}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency $ref_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Gray-coded edge count into the first synchroniser stage. Its bits must land within one
# div_clk period of each other, so that a sample sees at most one bit in motion.
set gray_first [get_pins {edge_counter.gray_sync.first*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to $gray_first
set_false_path -hold -from [get_clocks div_clk] -to $gray_first

# watchdog stall flag into the reference domain
set stalled_first [get_pins {stalled_crossing.first*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to $stalled_first
set_false_path -hold -from [get_clocks div_clk] -to $stalled_first

# The stall flag also clears locked and sets the ref_lost read bit without the reference, so
# it reaches locked and the STATUS read (reg_rdata) as an asynchronous level.
set stalled_flag [get_pins {watchdog.stalled*/CLK}]
set_max_delay -ignore_clock_latency $div_period -from $stalled_flag -to [all_outputs]
set_false_path -hold -from $stalled_flag -to [all_outputs]

# reference flags into the watchdog synchroniser
set watchdog_first [get_pins {watchdog.input_sync.first*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to $watchdog_first
set_false_path -hold -from [get_clocks ref_clk] -to $watchdog_first

# The reference toggle clears the watchdog's thermometers through their asynchronous resets, and
# only each first stage can go metastable when its clear lets go.
set thermometer_clears [get_pins {watchdog.low_run*/RESET_B watchdog.high_run*/RESET_B}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to $thermometer_clears
set_false_path -hold -from [get_clocks ref_clk] -to $thermometer_clears
