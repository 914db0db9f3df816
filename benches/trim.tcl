source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set target 0.5

# 1 pe at 50 ns reaches INP after the cable's 150 ns
set window {190e-9 320e-9}
set termination [bench::termination $setup {{1 50e-9}} [lindex $window 1]]

# code and front-end gain at the corner without mismatch
set nominal_header [bench::nominal_header $setup]
set session [bench::dc_session [bench::core_deck $setup $nominal_header trim_nominal_dc {} rest]]
set nominal_rule [bench::rule_sweep $session $vdd]
spice::close $session
set nominal_code [dict get $nominal_rule code]

set session [bench::pulse_session [bench::core_deck $setup $nominal_header trim_nominal_pulse {} [list term $termination]]]
bench::set_code $session $nominal_code $vdd
set gain [bench::din_peak $session {*}$window]
spice::close $session
set gain_nominal [dict get $gain din_peak]

# this sample: the search's code, then the current at which TOT rises there
set session [bench::dc_session [bench::core_deck $setup [dict get $setup header] trim_sample_dc {} rest]]
set rule [bench::rule_sweep $session $vdd]
set code [dict get $rule code]
set balance [dict get $rule balance]

# first range 0.25 to 0.8 pe; the untrimmed code's guess scales with the codes below the balance
set trimmed [bench::trip_sweep $session $vdd $code [expr {0.5 * $target * $gain_nominal}] [expr {1.6 * $target * $gain_nominal}]]
set untrimmed $trimmed
if {$nominal_code != $code} {
    set steps [expr {($balance + 0.5 - $nominal_code) / ($balance + 0.5 - $code)}]
    set guess [expr {[dict get $trimmed current] * $steps}]
    set untrimmed [bench::trip_sweep $session $vdd $nominal_code [expr {$guess - 0.12e-6}] [expr {$guess + 0.12e-6}]]
}
spice::close $session

# own gain in a fresh session at the searched code
set session [bench::pulse_session [bench::core_deck $setup [dict get $setup header] trim_sample_pulse {} [list term $termination]]]
bench::set_code $session $code $vdd
set own_gain [dict get [bench::din_peak $session {*}$window] din_peak]
spice::close $session

# matching and headroom at the trip point
set pm0 [dict get $trimmed pm0_id]
set pm1 [dict get $trimmed pm1_id]
set pm1_margin [expr {abs([dict get $trimmed pm1_vds]) - abs([dict get $trimmed pm1_vdsat])}]
set cascode_margin [expr {abs([dict get $trimmed cascode_vds]) - abs([dict get $trimmed cascode_vdsat])}]

set threshold [expr {[dict get $trimmed current] / $gain_nominal}]
bench::report threshold_pe $threshold
bench::report in_window [expr {abs($threshold / $target - 1) <= 0.05 ? 1 : 0}]
# a seed whose driver trips far above VTGT may leave node A above VTGT over the whole ramp
if {[dict exists $trimmed node_a_current]} {
    bench::report node_a_pe [expr {[dict get $trimmed node_a_current] / $gain_nominal}]
    bench::report driver_offset_pct [expr {100.0 * ([dict get $trimmed current] / [dict get $trimmed node_a_current] - 1)}]
} else {
    puts stderr "trim: node A stays above VTGT over the ramp, no node_a_pe"
}
bench::report untrimmed_pe [expr {[dict get $untrimmed current] / $gain_nominal}]
bench::report front_end_gain_ua_per_pe [expr {$own_gain * 1e6}]
bench::report nominal_gain_ua_per_pe [expr {$gain_nominal * 1e6}]
bench::report gain_ratio [expr {$own_gain / $gain_nominal}]
bench::report peak_1pe_mv [expr {[dict get $gain inp_peak] * 1e3}]
bench::report balance $balance
bench::report code $code
bench::report nominal_code $nominal_code
bench::report err [dict get $rule err]
bench::report pm_ratio [expr {$pm1 / $pm0}]
bench::report pm1_margin_mv [expr {$pm1_margin * 1e3}]
bench::report cascode_margin_mv [expr {$cascode_margin * 1e3}]
