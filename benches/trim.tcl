source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set target 0.5

# 1 pe at 50 ns reaches INP after the cable's 150 ns
set pulses {{1 50e-9}}
set window {190e-9 320e-9}

# front-end gain and code at the corner without mismatch
set nominal [bench::session [bench::core_deck $setup [bench::nominal_header $setup] trim_nominal $pulses]]
set nominal_rule [bench::rule $nominal $vdd]
set nominal_code [dict get $nominal_rule code]
bench::set_code $nominal $nominal_code $vdd
set gain [bench::din_peak $nominal {*}$window]
spice::close $nominal
set gain_nominal [dict get $gain din_peak]

# this sample: the search's code, then the current that trips node A there
set sample [bench::session [bench::core_deck $setup [dict get $setup header] trim_sample $pulses]]
set rule [bench::rule $sample $vdd]
set code [dict get $rule code]
set trimmed [bench::trip_current $sample $vdd $code]
set steps [expr {[dict get $rule balance] + 0.5 - $code}]
set untrimmed [bench::trip_current $sample $vdd $nominal_code \
    [expr {$trimmed * ([dict get $rule balance] + 0.5 - $nominal_code) / $steps}]]

# matching and headroom at the trip point
bench::set_code $sample $code $vdd
bench::node_a_above $sample $trimmed
set pm0 [spice::value $sample [bench::disc_sum pm0 id]]
set pm1 [spice::value $sample [bench::disc_sum pm1 id]]
set pm1_margin [expr {abs([spice::value $sample [bench::disc_first pm1 vds]]) - abs([spice::value $sample [bench::disc_first pm1 vdsat]])}]
set cascode_margin [expr {abs([spice::value $sample [bench::disc_first cascode vds]]) - abs([spice::value $sample [bench::disc_first cascode vdsat]])}]

spice::alter $sample iinject dc=0
set own_gain [dict get [bench::din_peak $sample {*}$window] din_peak]
spice::close $sample

set threshold [expr {$trimmed / $gain_nominal}]
bench::report threshold_pe $threshold
bench::report in_window [expr {abs($threshold / $target - 1) <= 0.05 ? 1 : 0}]
bench::report untrimmed_pe [expr {$untrimmed / $gain_nominal}]
bench::report front_end_gain_ua_per_pe [expr {$own_gain * 1e6}]
bench::report nominal_gain_ua_per_pe [expr {$gain_nominal * 1e6}]
bench::report peak_1pe_mv [expr {[dict get $gain inp_peak] * 1e3}]
bench::report balance [dict get $rule balance]
bench::report code $code
bench::report nominal_code $nominal_code
bench::report err [dict get $rule err]
bench::report pm_ratio [expr {$pm1 / $pm0}]
bench::report pm1_margin_mv [expr {$pm1_margin * 1e3}]
bench::report cascode_margin_mv [expr {$cascode_margin * 1e3}]
