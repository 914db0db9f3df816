source [file join [file dirname [info script]] .. .. model records records.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set dir [dict get $setup dir]
set parameters [records::read_parameters [records::parameter_file $env(SIGNOFF_CORNER)]]
set card [file join $dir model_parameters.spice]
file copy -force [records::parameter_file $env(SIGNOFF_CORNER)] $card
set lsb [dict get $parameters lsb]
set mirror [dict get $parameters mirror]
set target 0.5
set seeds 1000
set seed 1

# Spreads that the transistor benches measured at ss_cold over 40 samples, in
# the CI run of revision 90f0041 (rows threshold_untrimmed_spread,
# front_end_gain_spread and pm_ratio_sigma, the trim bench's pm_ratio mean,
# and the dac bench's lsb_ua and dnl_max_lsb). The driver's offset is not
# drawn on its own: the search decides through the driver, so its offset
# moves CMP's trip with TOT's and is part of the untrimmed spread.
set untrimmed_spread 0.2504
set gain_spread 0.04062
set pm_ratio_sigma 0.013049
set pm_ratio_mean 0.98884
set lsb_spread [expr {0.002263 / 0.26533}]
set dnl_mean 0.07495

proc normal {} {
    expr {sqrt(-2.0 * log(rand())) * cos(6.283185307179586 * rand())}
}

# DAC errors in LSB: three binary cells of 1, 2 and 4 units under seven
# thermometer cells of 8 units, each with the error of its units
proc dac_errors {unit} {
    set bits [list [expr {$unit * [normal]}] [expr {sqrt(2.0) * $unit * [normal]}] [expr {2.0 * $unit * [normal]}]]
    set segments {}
    for {set cell 0} {$cell < 7} {incr cell} {
        lappend segments [expr {sqrt(8.0) * $unit * [normal]}]
    }
    set errors {}
    for {set code 0} {$code < 64} {incr code} {
        set error 0.0
        for {set bit 0} {$bit < 3} {incr bit} {
            if {($code >> $bit) & 1} {
                set error [expr {$error + [lindex $bits $bit]}]
            }
        }
        for {set cell 0} {$cell < ($code >> 3)} {incr cell} {
            set error [expr {$error + [lindex $segments $cell]}]
        }
        lappend errors $error
    }
    return $errors
}

proc worst_dnl {errors} {
    set lsb [expr {1.0 + ([lindex $errors 63] - [lindex $errors 0]) / 63.0}]
    set worst 0
    for {set code 1} {$code < 64} {incr code} {
        set step [expr {1.0 + [lindex $errors $code] - [lindex $errors $code-1]}]
        set worst [expr {max($worst, abs($step / $lsb - 1.0))}]
    }
    return $worst
}

expr {srand($seed)}

# unit error for the measured mean of the worst DNL, which scales with it
set trials 2000
set sum 0
for {set trial 0} {$trial < $trials} {incr trial} {
    set sum [expr {$sum + [worst_dnl [dac_errors 1.0]]}]
}
set unit [expr {$dnl_mean * $trials / $sum}]

# 1 pe in the model's front end without mismatch, as the trim bench divides by
set termination [bench::termination $setup {{1 50e-9}} 320e-9]
set din_1pe [records::din_peak $dir $parameters $vdd $termination {190e-9 320e-9}]

# the corner without mismatch
set session [records::dc_session $dir $card $vdd]
set nominal [records::rule $session $vdd $bench::ofs]
set nominal_code [dict get $nominal code]
set nominal_threshold [records::threshold $session $vdd $nominal_code $lsb $mirror]
set rest_sigma [expr {$untrimmed_spread * $mirror * $nominal_threshold}]

proc alter {session name value} {
    spice::send $session "altermod channel $name=$value"
}

set table [open [file join $dir yield.csv] w]
puts $table "seed,balance,code,err,threshold_pe,own_gain_pe,in_window,worst_dnl_lsb"
set passed 0
set passed_own 0
set errors_high 0
set results {}
set dnl_sum 0
for {set index 1} {$index <= $seeds} {incr index} {
    set rest [expr {[dict get $parameters i_rest] + $rest_sigma * [normal]}]
    set ratio [expr {$mirror * (1.0 + $pm_ratio_sigma / $pm_ratio_mean * [normal])}]
    set gain [expr {1.0 + $gain_spread * [normal]}]
    set scale [expr {1.0 + $lsb_spread * [normal]}]
    set errors [dac_errors $unit]
    set dnl [worst_dnl $errors]
    set dnl_sum [expr {$dnl_sum + $dnl}]

    alter $session i_rest $rest
    alter $session mirror $ratio
    for {set code 0} {$code < 64} {incr code} {
        alter $session dac$code [expr {([dict get $parameters dac$code] + $lsb * [lindex $errors $code]) * $scale}]
    }

    set rule [records::rule $session $vdd $bench::ofs]
    set code [dict get $rule code]
    set err [dict get $rule err]
    set current [records::threshold $session $vdd $code $lsb $ratio]
    set pe [expr {$current / $din_1pe}]
    set own [expr {$pe / $gain}]
    set inside [expr {abs($pe / $target - 1) <= 0.05}]
    if {$inside && !$err} {
        incr passed
    }
    if {abs($own / $target - 1) <= 0.05 && !$err} {
        incr passed_own
    }
    incr errors_high $err

    # Every op leaves a plot and every altermod some memory, and ngspice
    # slows as they pile up, so a fresh session takes each hundred seeds.
    if {$index % 100 == 0} {
        spice::close $session
        set session [records::dc_session $dir $card $vdd]
    } else {
        spice::send $session "destroy all"
    }
    lappend results [list $index [dict get $rule balance] $code $err $pe]
    puts $table [join [list $index [dict get $rule balance] $code $err [format %.5f $pe] [format %.5f $own] $inside [format %.4f $dnl]] ,]
}
close $table
spice::close $session

set values [lmap result $results {lindex $result 4}]
set mean [expr {[tcl::mathop::+ {*}$values] / double($seeds)}]
set square 0
foreach value $values {
    set square [expr {$square + ($value - $mean) ** 2}]
}

bench::report seeds $seeds
bench::report passed $passed
bench::report yield [expr {$passed / double($seeds)}]
bench::report passed_own_gain $passed_own
bench::report err_seeds $errors_high
bench::report threshold_mean_pe $mean
bench::report threshold_sigma_pe [expr {sqrt($square / ($seeds - 1))}]
bench::report threshold_min_pe [tcl::mathfunc::min {*}$values]
bench::report threshold_max_pe [tcl::mathfunc::max {*}$values]
bench::report nominal_code $nominal_code
bench::report nominal_threshold_pe [expr {$nominal_threshold / $din_1pe}]
bench::report din_1pe_ua [expr {$din_1pe * 1e6}]
bench::report rest_sigma_lsb [expr {$rest_sigma / $lsb}]
bench::report unit_sigma_lsb $unit
bench::report drawn_dnl_mean_lsb [expr {$dnl_sum / $seeds}]

# worst five seeds by distance from 0.5 pe
set order [lsort -real -decreasing -index 1 [lmap result $results {list [lindex $result 0] [expr {abs([lindex $result 4] - $target)}]}]]
foreach entry [lrange $order 0 4] {
    lassign [lindex $results [expr {[lindex $entry 0] - 1}]] index balance code err pe
    puts "worst seed $index: balance $balance, code $code, err $err, threshold [format %.4f $pe] pe"
}
