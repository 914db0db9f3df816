source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set half [expr {0.5 * $vdd}]

# 1 pe pulses at these delays after the start of a 4000 pe pulse, each run in a
# fresh session from the same operating point
set delays {0.2e-6 0.35e-6 0.5e-6 0.7e-6 1.0e-6 1.5e-6 2.0e-6 3.0e-6}
set start 50e-9
set response {0.1e-6 0.6e-6}

set session [bench::dc_session [bench::core_deck $setup [dict get $setup header] recovery_dc {} rest]]
set code [dict get [bench::rule_sweep $session $vdd] code]
spice::close $session

proc run {name pulses stop} {
    global setup vdd code
    set termination [bench::termination $setup $pulses $stop]
    set session [bench::pulse_session [bench::core_deck $setup [dict get $setup header] $name {} [list term $termination]]]
    bench::set_code $session $code $vdd
    spice::send $session "save v(tot)"
    spice::send $session "tran 0.1n $stop 0 2n"
    set waves [file join [dict get $setup dir] $name.txt]
    spice::send $session "wrdata $waves v(tot)"
    spice::close $session
    set data [measure::read_wrdata $waves {tot}]
    return [list [dict get $data time] [dict get $data tot]]
}

# the 4000 pe pulse alone, for pulses that come without a 1 pe pulse
set last [expr {$start + [lindex $delays end] + [lindex $response 1]}]
lassign [run recovery_alone [list [list 4000 $start]] $last] alone_times alone_tot

proc recovered {index} {
    global delays start response half alone_times alone_tot
    set delay [lindex $delays $index]
    set name [expr {round($delay * 1e9)}]ns
    set from [expr {$start + $delay + [lindex $response 0]}]
    set to [expr {$start + $delay + [lindex $response 1]}]
    lassign [run recovery_$name [list [list 4000 $start] [list 1 [expr {$start + $delay}]]] $to] times tot
    set with [measure::count_pulses $times $tot $half $from $to]
    set without [measure::count_pulses $alone_times $alone_tot $half $from $to]
    bench::report pulses_at_$name $with
    bench::report pulses_alone_at_$name $without
    expr {$with == 1 && $without == 0}
}

# bisection over the list, which takes recovery to hold at every later delay
set high [expr {[llength $delays] - 1}]
if {![recovered $high]} {
    error "recovery: a 1 pe pulse [lindex $delays end] s after 4000 pe does not give exactly one pulse"
}
set low -1
for {set count 0} {$count < 4 && $high - $low > 1} {incr count} {
    set middle [expr {($low + $high) / 2}]
    if {[recovered $middle]} {
        set high $middle
    } else {
        set low $middle
    }
}

bench::report recovery_us [expr {[lindex $delays $high] * 1e6}]
bench::report code $code
