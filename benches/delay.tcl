source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set half [expr {0.5 * $vdd}]

# the search's code, and the current into DIN at which TOT rises there
set session [bench::dc_session [bench::core_deck $setup [dict get $setup header] delay_dc {} rest]]
set code [dict get [bench::rule_sweep $session $vdd] code]
set trip [dict get [bench::trip_sweep $session $vdd $code 2e-6 12e-6] current]
spice::close $session

# 1 pe at 50 ns reaches INP after the cable's 150 ns
set session [bench::pulse_session [bench::core_deck $setup [dict get $setup header] delay {{1 50e-9}}]]
bench::set_code $session $code $vdd

set waves [file join [dict get $setup dir] delay.txt]
spice::send $session "save v(inp) v(xdut.a) v(tot) [bench::disc_vectors pm0 id]"
spice::send $session "tran 0.02n 320n 0 0.1n"
spice::send $session "let pm0_id = [bench::disc_sum pm0 id]"
spice::send $session "wrdata $waves v(inp) v(xdut.a) v(tot) pm0_id"
spice::close $session

set data [measure::read_wrdata $waves {inp a tot pm0}]
set times [dict get $data time]
set inp [dict get $data inp]
set node_a [dict get $data a]
set pm0 [lmap value [dict get $data pm0] {expr {abs($value)}}]

# rest values before the pulse
set rest_index [lsearch -bisect -real $times 190e-9]
set inp_rest [lindex $inp $rest_index]
set a_rest [lindex $node_a $rest_index]
set pm0_rest [lindex $pm0 $rest_index]

# the 1 pe peaks give the threshold as a fraction of the pulse
set window [lrange $inp $rest_index end]
set inp_peak [expr {$inp_rest - [tcl::mathfunc::min {*}$window]}]
set din_peak [expr {$pm0_rest - [tcl::mathfunc::min {*}[lrange $pm0 $rest_index end]]}]
set fraction [expr {$trip / $din_peak}]

set t_inp [measure::first_crossing $times $inp [expr {$inp_rest - $fraction * $inp_peak}] fall 190e-9]
set t_din [measure::first_crossing $times $pm0 [expr {$pm0_rest - $trip}] fall 190e-9]
set t_a [measure::first_crossing $times $node_a $half fall 190e-9]
set t_tot [measure::first_crossing $times [dict get $data tot] $half rise 190e-9]

bench::report delay_ns [expr {($t_tot - $t_inp) * 1e9}]
bench::report threshold_fraction $fraction
bench::report a_rest_v $a_rest
bench::report front_ns [expr {($t_din - $t_inp) * 1e9}]
bench::report node_a_ns [expr {($t_a - $t_din) * 1e9}]
bench::report driver_ns [expr {($t_tot - $t_a) * 1e9}]
bench::report code $code
