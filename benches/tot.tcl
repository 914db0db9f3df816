source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set sizes {1 2 5 10 20 50 100 200 500 1000 2000 4000}
set spacing 1.2e-6
set start 0.2e-6

set pulses {}
foreach pe $sizes {
    lappend pulses [list $pe [expr {$start + [llength $pulses] * $spacing}]]
}
set stop [expr {$start + [llength $sizes] * $spacing}]

set session [bench::session [bench::core_deck $setup [dict get $setup header] tot $pulses]]
set code [dict get [bench::rule $session $vdd] code]
bench::set_code $session $code $vdd

spice::send $session "save v(tot) v(inp) v(xinput.term)"
# the 4000 pe pulse drives the pin clamps and takes most of the run
set spice::timeout_ms 1500000
spice::send $session "tran 0.1n $stop 0 2n"
set waves [file join [dict get $setup dir] tot.txt]
spice::send $session "let clamp = (v(xinput.term) - v(inp)) / 1k"
spice::send $session "wrdata $waves v(tot) clamp"
set last [lindex $pulses end 1]
spice::send $session "meas tran clamp_peak min clamp from=$last to=$stop"
set clamp [spice::value $session clamp_peak]
spice::close $session

set data [measure::read_wrdata $waves {tot clamp}]
set times [dict get $data time]
set tot [dict get $data tot]

# one pulse each, widths rising
set monotonic 1
set previous 0
foreach pulse $pulses {
    lassign $pulse pe time
    set from $time
    set to [expr {$time + $spacing}]
    set count [measure::count_pulses $times $tot [expr {0.5 * $vdd}] $from $to]
    set width 0
    if {$count == 1} {
        set width [lindex [measure::pulse_widths $times $tot [expr {0.5 * $vdd}] $from $to] 0]
    }
    if {$count != 1 || $width <= $previous} {
        set monotonic 0
    }
    set previous $width
    bench::report pulses_${pe}pe $count
    bench::report width_${pe}pe_ns [expr {$width * 1e9}]
}
bench::report monotonic $monotonic
bench::report code $code
bench::report clamp_ma_4000pe [expr {abs($clamp) * 1e3}]
