source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set half [expr {0.5 * $vdd}]

# PRE falls at release and CAL 400 ns later, then nothing until 3 us, then
# 1 pe, which reaches INP after the cable's 150 ns
set release 0.2e-6
set pulse [expr {$release + 3e-6}]
set arrival [expr {$pulse + 150e-9}]
set stop [expr {$pulse + 0.6e-6}]

set session [bench::dc_session [bench::core_deck $setup [dict get $setup header] prerelease_dc {} rest]]
set code [dict get [bench::rule_sweep $session $vdd] code]
spice::close $session

set termination [bench::termination $setup [list [list 1 $pulse]] $stop]
set deck [bench::core_deck $setup [dict get $setup header] prerelease {} [list term $termination] {} $release]
set session [bench::pulse_session $deck]
bench::set_code $session $code $vdd
spice::send $session "save v(tot) v(pre)"
spice::send $session "tran 0.1n $stop 0 2n"
set waves [file join [dict get $setup dir] prerelease.txt]
spice::send $session "wrdata $waves v(tot) v(pre)"
spice::close $session

set data [measure::read_wrdata $waves {tot pre}]
set times [dict get $data time]
set tot [dict get $data tot]
set released [measure::first_crossing $times [dict get $data pre] $half fall]

bench::report false_pulses [measure::count_pulses $times $tot $half $released [expr {$arrival - 50e-9}]]
bench::report pulses_1pe [measure::count_pulses $times $tot $half [expr {$arrival - 50e-9}] $stop]
bench::report code $code
