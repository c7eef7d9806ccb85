# Test sequencer, clocked by the tester's STROBE
current_design hustel_seq
source /opt/signoff/sdc.tcl

# the tester's fastest STROBE: 1 ns high every 2 ns
set period 2.0
create_clock -name strobe -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports strobe]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on every cell and net
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# tester inputs, and outputs through kit buffers to the analog blocks, counted from the tree
set outside [at_mean_arrival strobe]
set inputs [get_ports {amp[*] test}]
set_input_delay {*}$outside -max 0.2 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set outputs [all_outputs]
set_output_delay {*}$outside -max 0.2 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# TEST is held steady around every STROBE edge by the tester. Recovery and removal
# together take more than a period at the slow corner, so we check the release
# against the next STROBE and leave out removal.
set_false_path -hold -from [get_ports test]

# SEL and DISCH are STROBE gated (the clock as data) and read eight or more carrier cycles later, so one period from the pin bounds them
set strobe_outputs [get_ports {sel[*] disch}]
set_max_delay $period -from [get_ports strobe] -to $strobe_outputs
set_false_path -hold -from [get_ports strobe] -to $strobe_outputs

# CODE and SEL from the registers feed the decoder and the mux, which settle for at
# least eight carrier cycles before a reading, so they get a second period
set_multicycle_path -setup 2 -from [all_registers] -to $outputs
set_multicycle_path -hold 1 -from [all_registers] -to $outputs
