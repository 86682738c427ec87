# ------------------------------------------------------------------
# seq.sdc  constraints of the sequencer
# ------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set period    200.0
set async_max 20.0
set out_max   100.0
set out_min   0.0
set out_load  0.005

create_clock -name p1 -period $period [get_ports p1]
set_clock_uncertainty -setup 0.20 [get_clocks p1]
set_clock_uncertainty -hold  0.05 [get_clocks p1]

# The flow sets clock_tree_built once the tree exists.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks p1]
}

# ---------------------------------------------------------------- drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {p1 pd g1 g0}]
set_load $out_load [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- inputs
# pd, g1 and g0 change at any time against p1 and are synchronised inside,
# and the pd release meets registers that keep their reset value until the
# synchronised wake arrives. Their paths are bounded at a tenth of the period,
# which keeps g1 and g0 close at the first stage, and have no hold check.
# The zero input delay only gives the paths a start, because OpenSTA leaves
# a port without one unconstrained under set_max_delay.
set async_inputs [get_ports {pd g1 g0}]
set_input_delay 0.0 -clock p1 $async_inputs
set_max_delay $async_max -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------- outputs
# The outputs drive the gate drivers of the analog switches, a few fF with
# the wire. They must settle within the p1 phase, before p2 starts half a
# period after the edge.
set_output_delay -clock p1 -max $out_max [all_outputs]
set_output_delay -clock p1 -min $out_min [all_outputs]
