source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set half [expr {0.5 * $vdd}]
set sizes {1 2 5 10 20 50 100 200 500 1000 2000 4000}

# each size in its own transient from the same operating point, so that every
# pulse starts from rest; the pulse at 50 ns reaches INP after 150 ns of cable,
# and the termination's voltage scales with the number of photoelectrons
set start 50e-9
set stop 1.2e-6

set session [bench::dc_session [bench::core_deck $setup [dict get $setup header] tot_dc {} rest]]
set code [dict get [bench::rule_sweep $session $vdd] code]
spice::close $session

set termination [bench::termination $setup [list [list 1 $start]] $stop]
set deck [bench::core_deck $setup [dict get $setup header] tot {} [list term $termination v(size)] {"Vsize size 0 1"}]
set session [bench::pulse_session $deck]
bench::set_code $session $code $vdd
set spice::timeout_ms 1500000

set monotonic 1
set previous 0
foreach pe $sizes {
    spice::alter $session vsize dc=$pe
    spice::send $session "save v(tot) v(inp) v(term) [bench::disc_vectors pm0 id]"
    spice::send $session "tran 0.1n $stop 0 2n"
    spice::send $session "let clamp = (v(term) - v(inp)) / 1k"
    set waves [file join [dict get $setup dir] tot_${pe}pe.txt]
    spice::send $session "let pm0_id = [bench::disc_sum pm0 id]"
    spice::send $session "wrdata $waves v(tot) v(inp) clamp pm0_id"
    set data [measure::read_wrdata $waves {tot inp clamp din}]
    set times [dict get $data time]
    set tot [dict get $data tot]

    # one pulse each, widths rising
    set count [measure::count_pulses $times $tot $half $start $stop]
    set width 0
    if {$count == 1} {
        set width [lindex [measure::pulse_widths $times $tot $half $start $stop] 0]
    }
    if {$count != 1 || $width <= $previous} {
        set monotonic 0
    }
    set previous $width
    bench::report pulses_${pe}pe $count
    bench::report width_${pe}pe_ns [expr {$width * 1e9}]
}
spice::close $session

# the pin and its clamps at 4000 pe, from the last run
set inp [dict get $data inp]
bench::report monotonic $monotonic
bench::report code $code
bench::report clamp_ma_4000pe [expr {[measure::max_abs [dict get $data clamp]] * 1e3}]
bench::report inp_min_v [tcl::mathfunc::min {*}$inp]
bench::report inp_headroom_v [expr {$vdd - [tcl::mathfunc::max {*}$inp]}]
