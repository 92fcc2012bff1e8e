# ------------------------------------------------------------------
# figures.tcl              slack and sampling spread of the routed block
# ------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set out     $::env(FIGURES_DIR)

# routed block, extracted wires, both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db   $results/6_final.odb
read_spef $results/6_final.spef

# the design's own SDC, its port budgets on the built tree
set ::clock_tree_built 1
read_sdc $::env(WR_TEST_LOGIC_SDC)
set_propagated_clock [all_clocks]

# ==================================================================
# Slack with the design's 5% derate
# ==================================================================

set report [open $out/slack.txt w]
puts $report "setup [worst_slack -max]"
puts $report "hold [worst_slack -min]"
close $report

# ==================================================================
# Sampling spread
# ==================================================================

# The taps are false paths in the design's constraints. Here they get
# an input delay of zero on REF_CLK, so that each tap-to-D path is
# reported with the clock path of its flop. The spread is physical, so
# the derate is taken off.
unset_path_exceptions -from [get_ports {tap[*]}]
unset_timing_derate
set_input_delay 0 -clock ref_clk [get_ports {tap[*]}]

set flops [get_pins {front.sampler*/D}]
foreach corner {slow fast} {
    foreach edge {rise fall} {
        report_checks -${edge}_from [get_ports {tap[*]}] -to $flops -path_delay max \
            -group_path_count 100 -endpoint_path_count 1 -corner $corner -format json \
            > $out/spread_${corner}_${edge}.json
    }
}
