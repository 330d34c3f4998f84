# routed chctl at one corner: that corner's Liberty alone, the flow's parasitics

foreach name {CHCTL_CORNER CHCTL_LIB CHCTL_RESULTS CHCTL_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "chctl_sta: $name is not set"
        exit 1
    }
}
set corner $::env(CHCTL_CORNER)
set results $::env(CHCTL_RESULTS)

# design and parasitics
read_liberty $::env(CHCTL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CHCTL_SDC)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraints complete
sta::redirect_string_begin
check_setup -verbose
set issues [sta::redirect_string_end]
if {[string trim $issues] ne ""} {
    puts stderr "chctl_sta: the constraints leave paths out at the $corner corner\n$issues"
    exit 1
}

# worst of setup and hold
# Recovery, removal and the crossing bound are in these groups too. An
# infinite slack means that no path was timed, and fails.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {check value} [list setup $setup hold $hold] {
    if {abs($value) > 1.0} {
        puts stderr "chctl_sta: no constrained $check path at the $corner corner"
        exit 1
    }
    puts [format "chctl_sta: %s %s slack %.3f ns" $corner $check [expr {$value * 1e9}]]
}
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold) * 1e9}]]
