# ---------------------------------------------------------------------------
# ditlok_bandcal.sdc -- timing constraints of the band search
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set ref_period  125.0
set vco_period    5.0
set settle_ns    10.0

# ---- Clocks ----------------------------------------------------------------

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# 200 MHz lies above code 15 at every corner with VCTRL up to 1.15 V, where
# the fastest band runs near 110 MHz.
create_clock -name vco_clk -period $vco_period [get_ports vco_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Each crossing passes a two-flop synchroniser, or is the over flag, which
# REF samples half a cycle after the count window closes. The enable's
# release reaches the VCO registers while the next value of each equals its
# reset value.
set_clock_groups -name crossings -asynchronous -group ref_clk -group vco_clk

# ---- Derates ---------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- Ports -----------------------------------------------------------------

set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# en only clears the enable synchroniser, whose second stage takes its
# release, so no path from it is timed. Its input delay is there for
# check_setup alone.
set_input_delay 0.0 -clock ref_clk [get_ports en]
set_false_path -from [get_ports en]

# The analog blocks act on the REF edge that changes these outputs (the hold
# switches open as the PFD and the divider are released), so every output
# must settle within 10 ns of that edge.
set outside [at_mean_arrival ref_clk]
set_output_delay {*}$outside -max [expr {$ref_period - $settle_ns}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
