source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set dir [dict get $setup dir]
set header [dict get $setup header]
set half [expr {0.5 * $vdd}]
set vtgt $half

set osdi [file join $bench::root build model channel.osdi]
if {![file readable $osdi]} {
    error "model: no compiled model $osdi (make model)"
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# transistors: the search's code, then TOT's first rise on a ramp, as in trim
# Istep stays open (zero current) until the step at the end
set session [bench::dc_session [bench::core_deck $setup $header model_threshold {} rest [list "Istep xdut.a 0 pwl(0 0 1 0)"]]]
set rule [bench::rule_sweep $session $vdd]
set code [dict get $rule code]
set balance [dict get $rule balance]
set trip [bench::trip_sweep $session $vdd $code 1e-6 12e-6]
set threshold [dict get $trip current]

# Node A where TOT rises with CAL low, and where CMP falls with CAL high at the
# balance code, on slow ramps of DIN current. calcmp's filter delays CMP by
# some 250 ns, 2 mV of node A on a ramp of 1.5 uA in 10 us, so CMP's trip is
# taken on two ramps from zero of different slopes and extrapolated to a ramp
# of zero slope. A ramp that starts near the trip can start with CMP low.
set data [bench::Ramp $session $vdd [expr {$threshold - 0.3e-6}] [expr {$threshold + 0.3e-6}] {v(tot) v(xdut.a)}]
set trip_tot [measure::value_at [dict get $data sweep] [dict get $data v(xdut.a)] \
    [measure::first_crossing [dict get $data sweep] [dict get $data v(tot)] $half rise]]
bench::set_mode $session 1 $vdd
bench::set_code $session $balance $vdd
set slopes {}
set trips {}
set top 1.5e-6
for {set pass 0} {$pass < 2} {incr pass} {
    set data [bench::Ramp $session $vdd 0 $top {v(cmp) v(xdut.a)}]
    set fall [measure::first_crossing [dict get $data sweep] [dict get $data v(cmp)] $half fall]
    lappend slopes $top
    lappend trips [measure::value_at [dict get $data sweep] [dict get $data v(xdut.a)] $fall]
    set top [expr {$fall + 0.03e-6}]
}
lassign $slopes steep shallow
lassign $trips trip_steep trip_shallow
set trip_cmp [expr {$trip_shallow + ($trip_shallow - $trip_steep) * $shallow / ($steep - $shallow)}]
bench::set_mode $session 0 $vdd
bench::set_code $session $code $vdd

# A step of current out of node A to 1.5 times the threshold there, for node
# A's lag and the driver's rise. A step into DIN would first charge C_C.
set step [expr {1.5 * $threshold}]
set start 100e-9
spice::send $session "alter @istep\[pwl\] = \[ 0 0 $start 0 [expr {$start + 0.1e-9}] $step 1 $step \]"
set data [bench::Record $session "tran 0.05n [expr {$start + 200e-9}] 0 0.05n" step [list v(tot) v(xdut.a)]]
spice::send $session "alter @istep\[pwl\] = \[ 0 0 1 0 \]"
spice::close $session
set times [dict get $data time]
set rise [measure::first_crossing $times [dict get $data v(tot)] $half rise $start]
set rise_low [measure::first_crossing $times [dict get $data v(tot)] [expr {0.1 * $vdd}] rise $start]
set rise_high [measure::first_crossing $times [dict get $data v(tot)] [expr {0.9 * $vdd}] rise $start]
set tau_driver [expr {($rise_high - $rise_low) / log(9.0)}]
set delay [expr {$rise - $start - $tau_driver * log(2.0)}]

# node A held at a voltage: the driver's trip, then the currents at node A there
set force_deck [bench::core_deck $setup $header model_forced {} rest [list "Vforce xdut.a 0 dc $vtgt"]]
set session [bench::dc_session $force_deck]
set pm0 [bench::disc_vectors pm0 id]
set pm1 [bench::disc_vectors pm1 id]
set cascode [bench::disc_vectors cascode id]
set base [bench::disc_vectors base id]
set currents [list i(vforce) {*}$pm0 {*}$pm1 {*}$cascode {*}$base]

proc total {data vectors index} {
    set sum 0.0
    foreach vector $vectors {
        set sum [expr {$sum + abs([lindex [dict get $data $vector] $index])}]
    }
    return $sum
}

# The driver is metastable with node A held at its trip, where a dc sweep got
# no answer in 600 s, so the currents are swept 15 and 5 mV below the trip and
# extrapolated to it. The rest clamp already carries a few LSB there and rises
# faster than linearly with node A, so both points stay on the low side.
proc code_sweep {session vdd cal level vectors} {
    bench::set_mode $session $cal $vdd
    set sides {}
    foreach offset {-0.015 -0.005} {
        spice::alter $session vforce dc=[expr {$level + $offset}]
        set data [bench::Sweep $session "vcode 0 63 1" [list {*}$vectors v(xdut.xdac.xref.vr)]]
        bench::Running $data
        if {[llength [dict get $data sweep]] != 64} {
            error "model: the code sweep gave [llength [dict get $data sweep]] points, not 64"
        }
        lappend sides $data
    }
    lassign $sides far near
    set result [dict create sweep [dict get $near sweep]]
    foreach vector $vectors {
        dict set result $vector [lmap a [dict get $far $vector] b [dict get $near $vector] {expr {1.5 * $b - 0.5 * $a}}]
    }
    return $result
}

# dac table and node A current at TOT's trip
# I_0 is taken at code 0, so the table also holds I_0's own small change with
# the IDAC node's voltage
set low [code_sweep $session $vdd 0 $trip_tot $currents]
set i_zero [total $low $base 0]
set table {}
set rest {}
for {set entry 0} {$entry < 64} {incr entry} {
    set dac [expr {[total $low $cascode $entry] - $i_zero}]
    lappend table $dac
    lappend rest [expr {[lindex [dict get $low i(vforce)] $entry] + $dac}]
}
set i_rest [mean $rest]
set rest_spread [expr {[tcl::mathfunc::max {*}$rest] - [tcl::mathfunc::min {*}$rest]}]
set pm1_trip [total $low $pm1 32]
set pm_ratio [expr {$pm1_trip / [total $low $pm0 32]}]
set leak [expr {$pm1_trip - [total $low $cascode 32] - [lindex [dict get $low i(vforce)] 32]}]

# the extra current at CMP's trip with CAL high, calcmp's half LSB among it
set high [code_sweep $session $vdd 1 $trip_cmp [list i(vforce)]]
set i_cal [mean [lmap current [dict get $high i(vforce)] dac $table {expr {$current + $dac - $i_rest}}]]

# calcmp's source alone: CAL high against CAL low, node A held at CMP's trip
set low_cmp [code_sweep $session $vdd 0 $trip_cmp [list i(vforce)]]
set i_source [mean [lmap on [dict get $high i(vforce)] off [dict get $low_cmp i(vforce)] {expr {$on - $off}}]]

# Mirror ratio at TOT's trip, from DIN to node A. At ss_cold the first two
# points of this sweep lie off the line (0.76 and 0.91 for the first two steps
# against 0.98 after), which the ramps with node A free do not show, so the
# slope is taken from 2 uA on.
bench::set_mode $session 0 $vdd
spice::alter $session vforce dc=[expr {$trip_tot - 0.01}]
bench::set_code $session 32 $vdd
set data [bench::Sweep $session "iinject 0 10u 1u" [list i(vforce) v(xdut.xdac.xref.vr)]]
bench::Running $data
set injected [dict get $data i(vforce)]
set mirror [expr {([lindex $injected 2] - [lindex $injected end]) / ([lindex [dict get $data sweep] end] - [lindex [dict get $data sweep] 2])}]
spice::close $session

# node A starts mirror times the threshold above its trip
set tau_node_a [expr {max($delay, 1e-12) / log(1.5 / (1.5 - $mirror))}]

set linearity [measure::dac_linearity $table]
set lsb [dict get $linearity lsb]

# Front end: a 1 mV step at the termination, PRE released as in a pulse run.
# An .ac run can't serve, because its operating point with PRE low has MOUT
# near ground, so the gain and both time constants come from the step of
# PM0's current.
set start 0.5e-6
set stop [expr {$start + 4e-6}]
set step_deck [bench::core_deck $setup $header model_front_end {} [list term [list 0 0 $start 0 [expr {$start + 0.1e-9}] -1e-3]]]
set session [bench::pulse_session $step_deck]
bench::set_code $session $code $vdd
set data [bench::Record $session "tran 0.1n $stop 0 0.5n" front_end [list v(inp) v(inn) {*}$pm0]]
spice::close $session
set times [dict get $data time]
set index [lsearch -bisect -real $times $start]
set settled [lsearch -bisect -real $times [expr {$start + 20e-9}]]
set din {}
for {set point 0} {$point < [llength $times]} {incr point} {
    lappend din [total $data $pm0 $point]
}
set din_rest [lindex $din $index]
set din [lmap value $din {expr {$din_rest - $value}}]
set input [lmap p [dict get $data v(inp)] n [dict get $data v(inn)] {expr {$p - $n}}]
set input_step [expr {[lindex $input $index] - [lindex $input $settled]}]
set peak [tcl::mathfunc::max {*}[lrange $din $index end]]
set peak_index [lsearch -exact -real [lrange $din $index end] $peak]
set peak_time [lindex $times [expr {$index + $peak_index}]]
set gain [expr {$peak / $input_step}]
set rise_low [measure::first_crossing $times $din [expr {0.1 * $peak}] rise $start]
set rise_high [measure::first_crossing $times $din [expr {0.9 * $peak}] rise $start]
set tau_front [expr {($rise_high - $rise_low) / log(9.0)}]
set tau_coupling [expr {[measure::first_crossing $times $din [expr {$peak / exp(1.0)}] fall $peak_time] - $peak_time}]

# model parameters
set parameters [dict create lsb $lsb i_rest $i_rest i_cal $i_cal i_din 0 mirror $mirror gain $gain \
    tau_front $tau_front tau_coupling $tau_coupling tau_node_a $tau_node_a tau_driver $tau_driver \
    i_soft [expr {1e-3 * $lsb}] vth $half]
for {set index 0} {$index < 64} {incr index} {
    dict set parameters dac$index [lindex $table $index]
}
set file [file join $dir model_parameters.spice]
set out [open $file w]
puts $out ".model channel channel_model"
dict for {name value} $parameters {
    puts $out "+ $name=$value"
}
close $out

# model deck: ideal levels, the input at its bias
set deck [file join $dir model_run.sp]
set out [open $deck w]
puts $out "model_run"
puts $out ".include $file"
puts $out "Vdd vdd 0 $vdd"
puts $out "Vinp inp 0 0.5"
puts $out "Vinn inn 0 0.5"
puts $out "Vcal cal 0 0"
for {set bit 0} {$bit < 6} {incr bit} {
    puts $out "Vcode$bit code$bit 0 0"
}
puts $out "Nchannel inp inn code0 code1 code2 code3 code4 code5 cal tot cmp vdd 0 channel"
puts $out ".end"
close $out
set session [spice::open $deck "osdi [file normalize $osdi]"]

proc model_code {session vdd code} {
    for {set bit 0} {$bit < 6} {incr bit} {
        spice::alter $session vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
}

proc model_cmp {session vdd code} {
    model_code $session $vdd $code
    spice::op $session
    expr {[spice::value $session v(cmp)] > 0.5 * $vdd}
}

proc model_tot {session vdd current} {
    spice::send $session "altermod channel i_din=$current"
    spice::op $session
    expr {[spice::value $session v(tot)] - 0.5 * $vdd}
}

# model: the search's rule over CMP, then the DIN current at which TOT rises
spice::alter $session vcal dc=$vdd
set model_rule [measure::search_rule [list model_cmp $session $vdd] $bench::ofs]
spice::alter $session vcal dc=0
set model_code [dict get $model_rule code]
model_code $session $vdd $model_code
set model_threshold [measure::root [list model_tot $session $vdd] 0 [expr {64 * $lsb / $mirror}] [expr {1e-4 * $lsb}] 80]
spice::close $session

bench::report threshold_error_pct [expr {100.0 * abs($model_threshold / $threshold - 1)}]
bench::report model_threshold_ua [expr {$model_threshold * 1e6}]
bench::report threshold_ua [expr {$threshold * 1e6}]
bench::report model_dac_dnl_lsb [dict get $linearity dnl_max]
bench::report model_dac_inl_lsb [dict get $linearity inl_max]
bench::report model_balance [dict get $model_rule balance]
bench::report balance $balance
bench::report model_code $model_code
bench::report code $code
bench::report lsb_na [expr {$lsb * 1e9}]
bench::report i_rest_lsb [expr {$i_rest / $lsb}]
bench::report i_rest_spread_lsb [expr {$rest_spread / $lsb}]
bench::report i_cal_lsb [expr {$i_cal / $lsb}]
bench::report cal_source_lsb [expr {$i_source / $lsb}]
bench::report base_ua [expr {$i_zero * 1e6}]
bench::report pm1_trip_ua [expr {$pm1_trip * 1e6}]
bench::report pm1_node_a_trip_ua [expr {abs([dict get $trip pm1_id]) * 1e6}]
bench::report node_a_leak_lsb [expr {$leak / $lsb}]
bench::report pm_ratio $pm_ratio
bench::report mirror $mirror
bench::report trip_tot_mv [expr {($trip_tot - $vtgt) * 1e3}]
bench::report trip_cmp_mv [expr {($trip_cmp - $vtgt) * 1e3}]
bench::report gain_ua_per_mv [expr {$gain * 1e3}]
bench::report tau_front_ns [expr {$tau_front * 1e9}]
bench::report tau_coupling_us [expr {$tau_coupling * 1e6}]
bench::report tau_node_a_ns [expr {$tau_node_a * 1e9}]
bench::report tau_driver_ns [expr {$tau_driver * 1e9}]
