source [file join [file dirname [info script]] .. .. model records records.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set dir [dict get $setup dir]
set half [expr {0.5 * $vdd}]
set parameters [records::read_parameters [records::parameter_file $env(SIGNOFF_CORNER)]]
set card [file join $dir model_parameters.spice]
file copy -force [records::parameter_file $env(SIGNOFF_CORNER)] $card

# 200 sizes evenly spaced in log PE, the transistors at 12 of them
set points 200
set sizes {}
for {set index 0} {$index < $points} {incr index} {
    lappend sizes [expr {pow(4000.0, $index / double($points - 1))}]
}
set subset {}
for {set index 0} {$index < 12} {incr index} {
    lappend subset [expr {int(round($index * ($points - 1) / 11.0))}]
}

# as the tot bench: one pulse at 50 ns, each size from the same operating point
set start 50e-9
set stop 1.2e-6
set analysis "tran 0.1n $stop 0 2n"

# The model's TOT edge takes under 0.2 ns, so its crossing falls on the time
# step, and on the tot bench's 2 ns step neighbours from 200 PE on gave equal
# widths. The curve takes 0.01 ns steps, and the timed runs the bench's own.
set fine "tran 0.1n $stop 0 0.01n"
set termination [bench::termination $setup [list [list 1 $start]] $stop]

proc width {times tot} {
    global half start stop
    set count [measure::count_pulses $times $tot $half $start $stop]
    if {$count != 1} {
        return [list $count {}]
    }
    list 1 [lindex [measure::pulse_widths $times $tot $half $start $stop] 0]
}

# model: its own search rule, then every size
set session [records::dc_session $dir $card $vdd]
set model_code [dict get [records::rule $session $vdd $bench::ofs] code]
spice::close $session

set deck [records::pulse_deck $dir model_tot $card $vdd $termination $model_code {}]
set session [spice::open $deck "osdi [records::checked]"]
set model_widths {}
set model_counts {}
set fine_time 0
foreach pe $sizes {
    spice::alter $session vsize dc=$pe
    spice::send $session "save v(tot)"
    set begin [clock microseconds]
    spice::send $session $fine
    set fine_time [expr {$fine_time + ([clock microseconds] - $begin) * 1e-6}]
    set file [file join $dir model_tot.txt]
    spice::send $session "wrdata $file v(tot)"
    set data [measure::read_wrdata $file {tot}]
    lassign [width [dict get $data time] [dict get $data tot]] count pulse
    lappend model_counts $count
    lappend model_widths $pulse
    spice::send $session "destroy all"
}

# the subset again with the transistors' analysis, timed
set model_time 0
set coarse_widths [dict create]
foreach index $subset {
    spice::alter $session vsize dc=[lindex $sizes $index]
    spice::send $session "save v(tot)"
    set begin [clock microseconds]
    spice::send $session $analysis
    set model_time [expr {$model_time + ([clock microseconds] - $begin) * 1e-6}]
    set file [file join $dir model_tot.txt]
    spice::send $session "wrdata $file v(tot)"
    set data [measure::read_wrdata $file {tot}]
    dict set coarse_widths $index [lindex [width [dict get $data time] [dict get $data tot]] 1]
}
spice::close $session

# transistors at the subset, as the tot bench runs them
set session [bench::dc_session [bench::core_deck $setup [dict get $setup header] tot_dc {} rest]]
set code [dict get [bench::rule_sweep $session $vdd] code]
spice::close $session

set deck [bench::core_deck $setup [dict get $setup header] tot {} [list term $termination v(size)] {"Vsize size 0 1"}]
set session [bench::pulse_session $deck]
bench::set_code $session $code $vdd
set spice::timeout_ms 1500000
set transistor_widths [dict create]
set transistor_time 0
foreach index $subset {
    set pe [lindex $sizes $index]
    spice::alter $session vsize dc=$pe
    spice::send $session "save v(tot)"
    set begin [clock microseconds]
    spice::send $session $analysis
    set transistor_time [expr {$transistor_time + ([clock microseconds] - $begin) * 1e-6}]
    set file [file join $dir transistor_tot.txt]
    spice::send $session "wrdata $file v(tot)"
    set data [measure::read_wrdata $file {tot}]
    lassign [width [dict get $data time] [dict get $data tot]] count pulse
    dict set transistor_widths $index $pulse
    bench::report transistor_pulses_$index $count
}
spice::close $session

# curve for the datasheet
set out [open [file join $dir tot_curve.csv] w]
puts $out "pe,model_tot_ns,transistor_tot_ns"
for {set index 0} {$index < $points} {incr index} {
    set pulse [lindex $model_widths $index]
    set row [list [format %.6g [lindex $sizes $index]] [expr {$pulse eq "" ? "" : [format %.4f [expr {$pulse * 1e9}]]}]]
    if {[dict exists $transistor_widths $index] && [dict get $transistor_widths $index] ne ""} {
        lappend row [format %.4f [expr {[dict get $transistor_widths $index] * 1e9}]]
    } else {
        lappend row {}
    }
    puts $out [join $row ,]
}
close $out

# one pulse each and widths rising, model
set monotonic 1
set previous 0
foreach count $model_counts pulse $model_widths {
    if {$count != 1 || $pulse <= $previous} {
        set monotonic 0
        break
    }
    set previous $pulse
}
set single [llength [lsearch -all -exact $model_counts 1]]

bench::report code $code
bench::report model_code $model_code
bench::report model_points $points
bench::report model_single_pulses $single
bench::report model_monotonic $monotonic
set worst 0
foreach index $subset {
    set pe [format %.4g [lindex $sizes $index]]
    set model [lindex $model_widths $index]
    set transistor [dict get $transistor_widths $index]
    set label [string map {. p} $pe]
    bench::report model_width_${label}pe_ns [expr {$model eq "" ? -1 : $model * 1e9}]
    bench::report width_${label}pe_ns [expr {$transistor eq "" ? -1 : $transistor * 1e9}]
    if {$model ne "" && $transistor ne ""} {
        set worst [expr {max($worst, abs($model / $transistor - 1))}]
    }
}
bench::report worst_difference_pct [expr {100.0 * $worst}]
set step_difference 0
foreach index $subset {
    set coarse [dict get $coarse_widths $index]
    set pulse [lindex $model_widths $index]
    if {$coarse ne "" && $pulse ne ""} {
        set step_difference [expr {max($step_difference, abs($coarse - $pulse))}]
    }
}
bench::report model_step_difference_ns [expr {$step_difference * 1e9}]
bench::report model_seconds $model_time
bench::report transistor_seconds $transistor_time
bench::report speed_ratio [expr {$transistor_time / $model_time}]
bench::report model_curve_seconds $fine_time
