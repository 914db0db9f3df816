set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set logs [file join $work logs sky130hd search base]
set reports [file join $work reports sky130hd search base]
set results [file join $work results sky130hd search base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "missing [file tail $path]" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# fresh work folder, so that no report of an earlier run is read
file delete -force $work
file mkdir $work
cd $work

# a make above this one would hand its job server down to the flow
unset -nocomplain env(MAKEFLAGS) env(MFLAGS) env(MAKELEVEL)

set begin [clock seconds]
foreach target {synth floorplan place cts route finish} {
    if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$work \
            NUM_CORES=2 $target >>& [file join $work make.log]}]} {
        fail "stopped in $target, see build/flow/make.log"
    }
}
puts "flow took [expr {[clock seconds] - $begin}] s"

# detailed router
set counts [regexp -all -inline {Number of violations = (\d+)\.} [slurp $logs/5_2_route.log]]
if {![llength $counts]} { fail "no violation count in 5_2_route.log" }
set drc [lindex $counts end]
set listed [regexp -all {violation type:} [slurp $reports/5_route_drc.rpt]]
if {$listed != $drc} { fail "the router counts $drc violations and its report lists $listed" }

# antenna check
set counts [regexp -all -inline {Found (\d+) net violations\.} [slurp $logs/5_2_route.log]]
if {![llength $counts]} { fail "no antenna check in 5_2_route.log" }
set antenna [lindex $counts end]
set listed [string length [string trim [slurp $reports/drt_antennas.log]]]
if {($antenna == 0) != ($listed == 0)} { fail "the antenna count $antenna disagrees with drt_antennas.log" }

# slack at each corner
set sdc [slurp $results/6_final.sdc]
foreach line {{set_timing_derate -early 0.9500} {set_timing_derate -late 1.0500}} {
    if {[string first $line $sdc] < 0} { fail "6_final.sdc lacks '$line'" }
}
foreach {- corner check value} [regexp -all -inline -line {^(\w+) (setup|hold) (-?[0-9.]+)$} \
        [slurp $reports/6_corner_slack.rpt]] {
    set slack($check,$corner) $value
}
set metrics [slurp $logs/6_report.json]
foreach check {setup hold} {
    foreach corner {slow fast} {
        if {![info exists slack($check,$corner)]} { fail "no $check slack at $corner in 6_corner_slack.rpt" }
    }
    # the flow's own worst over both corners must be the lesser of the two
    if {![regexp "\"finish__timing__${check}__ws\": (\[-0-9.e+\]+)" $metrics -> worst]} {
        fail "no $check slack in 6_report.json"
    }
    if {abs(min($slack($check,slow), $slack($check,fast)) - $worst) > 0.001} {
        fail "$check slack in 6_corner_slack.rpt disagrees with 6_report.json ($worst ns)"
    }
}

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $slack(setup,$corner)"
    puts "hold_slack_${corner}_ns = $slack(hold,$corner)"
}
