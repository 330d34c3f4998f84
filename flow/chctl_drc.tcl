# Violations that the detailed router left, from the metrics it wrote.
package require json

set path $::env(CHCTL_METRICS)
if {![file exists $path]} {
    puts stderr "chctl_drc: $path is missing"
    exit 1
}
set file [open $path]
set metrics [json::json2dict [read $file]]
close $file

set key detailedroute__route__drc_errors
if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    puts stderr "chctl_drc: $path has no integer $key"
    exit 1
}
puts "route_violations = [dict get $metrics $key]"
