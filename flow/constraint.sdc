current_design rx_logic

# clocks, ps
# ck750 is ck1g5 divided by two, both edge-aligned at the pins; the periods are rounded down to
# keep them exactly 2:1
create_clock -name ck1g5 -period 666 -waveform {0 333} [get_ports ck1g5]
create_clock -name ck750 -period 1332 -waveform {0 666} [get_ports ck750]
set_clock_uncertainty 10 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % early and late derate on every cell and net
set rx_derate_pct 5
set_timing_derate -early [expr {1.0 - $rx_derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $rx_derate_pct / 100.0}]

# deserialiser words change just after each ck1g5 edge and settle within half a period
set deser_inputs [get_ports {din_even[*] din_odd[*] din_err[*]}]
set_input_delay -clock ck1g5 -max 333 $deser_inputs
set_input_delay -clock ck1g5 -min 30 $deser_inputs

# register port and lane controls on the word clock
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ck750 -max 400 $register_inputs
set_input_delay -clock ck750 -min 30 $register_inputs
set_output_delay -clock ck750 -max 400 [all_outputs]
set_output_delay -clock ck750 -min 0 [all_outputs]

# reset is asserted asynchronously and released through its synchronisers
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]
