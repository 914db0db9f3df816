package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. tcl measure.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc near_list {as bs {tolerance 1e-9}} {
    if {[llength $as] != [llength $bs]} {
        return 0
    }
    foreach a $as b $bs {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    return 1
}

# waveforms
set triangle_times {0 1 2 3 4}
set triangle_values {0 2 4 2 0}

# two pulses, 2 and 5 wide at half height
set pulse_times {0 1 2 3 4 5 6 7 8 9 10 11 12}
set pulse_values {0 0 1 1 0 0 1 1 1 1 1 0 0}

test first_crossing-1 {rising edge of a ramp, interpolated} {
    near [measure::first_crossing {0 1 2 3 4} {0 1 2 3 4} 2.5 rise] 2.5
} 1

test first_crossing-2 {rise and fall of a triangle are told apart} {
    list [near [measure::first_crossing $triangle_times $triangle_values 1 rise] 0.5] \
        [near [measure::first_crossing $triangle_times $triangle_values 1 fall] 3.5] \
        [near [measure::first_crossing $triangle_times $triangle_values 1 either] 0.5]
} {1 1 1}

test first_crossing-3 {level scales the time} {
    near [measure::first_crossing $triangle_times $triangle_values 3 rise] 1.5
} 1

test first_crossing-4 {search starts at from} {
    near [measure::first_crossing $triangle_times $triangle_values 1 either 1] 3.5
} 1

test first_crossing-5 {no crossing fails} -body {
    measure::first_crossing $triangle_times $triangle_values 5 rise
} -returnCodes error -match glob -result {*no rise crossing*}

test first_crossing-6 {unknown direction fails} -body {
    measure::first_crossing $triangle_times $triangle_values 1 up
} -returnCodes error -match glob -result {*direction*}

test first_crossing-7 {lists of unequal length fail} -body {
    measure::first_crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*times against*}

test first_crossing-8 {a garbled value fails} -body {
    measure::first_crossing {0 1 2} {0 x 2} 0.5 rise
} -returnCodes error -match glob -result {*not a number*}

test first_crossing-9 {time that runs backwards fails} -body {
    measure::first_crossing {0 2 1} {0 1 2} 0.5 rise
} -returnCodes error -match glob -result {*backwards*}

test count_pulses-1 {two pulses} {
    measure::count_pulses $pulse_times $pulse_values 0.5
} 2

test count_pulses-2 {a window leaves out the first pulse} {
    measure::count_pulses $pulse_times $pulse_values 0.5 4 12
} 1

test count_pulses-3 {a waveform that starts high counts only rising edges} {
    measure::count_pulses {0 1 2 3 4} {1 0 0 1 1} 0.5
} 1

test count_pulses-4 {a threshold above the pulses counts none} {
    measure::count_pulses $pulse_times $pulse_values 1.5
} 0

test count_pulses-5 {an empty waveform fails} -body {
    measure::count_pulses {} {} 0.5
} -returnCodes error -match glob -result {*two samples*}

test pulse_widths-1 {widths in order of arrival} {
    near_list [measure::pulse_widths $pulse_times $pulse_values 0.5] {2.0 5.0}
} 1

test pulse_widths-2 {threshold moves the crossings} {
    near_list [measure::pulse_widths $pulse_times $pulse_values 0.25] {2.5 5.5}
} 1

test pulse_widths-3 {a low gap is not measured as a pulse} {
    near_list [measure::pulse_widths {0 1 2 3 4 5 6 7} {1 1 0 0 1 1 1 0} 0.5] {3.0}
} 1

test pulse_widths-4 {a window leaves out the first pulse} {
    near_list [measure::pulse_widths $pulse_times $pulse_values 0.5 4] {5.0}
} 1

test pulse_widths-5 {a pulse that never falls fails} -body {
    measure::pulse_widths {0 1 2 3} {0 0 1 1} 0.5
} -returnCodes error -match glob -result {*never falls*}

test worst-1 {the value farthest from zero keeps its sign} {
    list [measure::worst {1 -3 2}] [measure::worst {2 -3 1}] [measure::worst {-1 3 -2}]
} {-3 -3 3}

test worst-2 {max_abs and min_abs in both orders} {
    list [measure::max_abs {0.5 -0.2}] [measure::max_abs {-0.2 0.5}] \
        [measure::min_abs {0.5 -0.2}] [measure::min_abs {-0.2 0.5}] \
        [measure::max_abs {-0.7 0.1}] [measure::min_abs {0.1 -0.7}]
} {0.5 0.5 0.2 0.2 0.7 0.1}

test worst-3 {no values fail} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-4 {a garbled value fails} -body {
    measure::max_abs {1 2 three}
} -returnCodes error -match glob -result {*not a number*}

# DAC currents
proc ideal_dac {lsb {offset 0.0}} {
    lmap code [lsearch -all [lrepeat 64 x] x] {expr {$offset + $code * $lsb}}
}

test dac_linearity-1 {an ideal DAC} {
    set result [measure::dac_linearity [ideal_dac 0.28e-6 1e-6]]
    list [near [dict get $result lsb] 0.28e-6 1e-12] [dict get $result monotonic] \
        [near [dict get $result dnl_max] 0.0 1e-9] [near [dict get $result inl_max] 0.0 1e-9]
} {1 1 1 1}

test dac_linearity-2 {one code high by 0.4 LSB} {
    set currents [ideal_dac 1.0]
    lset currents 32 32.4
    set result [measure::dac_linearity $currents]
    list [near [dict get $result dnl_max] 0.4] [near [dict get $result inl_max] 0.4] \
        [dict get $result monotonic]
} {1 1 1}

test dac_linearity-3 {a bow gives INL far above DNL} {
    set c [expr {0.2 / 992.0}]
    set currents [lmap code [lsearch -all [lrepeat 64 x] x] {expr {$code + $c * $code * (63 - $code)}}]
    set result [measure::dac_linearity $currents]
    list [near [dict get $result lsb] 1.0] [near [dict get $result dnl_max] 0.0125] \
        [near [dict get $result inl_max] 0.2]
} {1 1 1}

test dac_linearity-4 {a step down is not monotonic} {
    set currents [ideal_dac 1.0]
    lset currents 32 30.9
    set result [measure::dac_linearity $currents]
    list [dict get $result monotonic] [near [dict get $result dnl_max] 1.1]
} {0 1}

test dac_linearity-5 {a falling DAC keeps its DNL and a negative lsb} {
    set result [measure::dac_linearity [ideal_dac -0.28e-6]]
    list [near [dict get $result lsb] -0.28e-6 1e-12] [dict get $result monotonic] \
        [near [dict get $result dnl_max] 0.0 1e-9]
} {1 1 1}

test dac_linearity-6 {63 currents fail} -body {
    measure::dac_linearity [lrange [ideal_dac 1.0] 0 end-1]
} -returnCodes error -match glob -result {*64 currents*}

test dac_linearity-7 {a garbled current fails} -body {
    set currents [ideal_dac 1.0]
    lset currents 10 nan
    measure::dac_linearity $currents
} -returnCodes error -match glob -result {*not a number*}

test dac_linearity-8 {equal end points fail} -body {
    measure::dac_linearity [lrepeat 64 1e-6]
} -returnCodes error -match glob -result {*end points*}

# ngspice wrdata files
test read_wrdata-1 {a scale for each vector, with names} -setup {
    set file [makeFile " time            v(a)            time            v(b)
 0.0e+00  1.0e+00  0.0e+00  2.0e+00
 1.0e-09  3.0e+00  1.0e-09  4.0e+00
" paired.txt]
} -body {
    set data [measure::read_wrdata $file]
    list [dict keys $data] [dict get $data v(a)] [dict get $data v(b)] [dict get $data time]
} -cleanup {
    removeFile paired.txt
} -result {{time v(a) v(b)} {1.0e+00 3.0e+00} {2.0e+00 4.0e+00} {0.0e+00 1.0e-09}}

test read_wrdata-2 {one scale, with names} -setup {
    set file [makeFile " time   v(a)   v(b)   v(c)
 0.0    1.0    2.0    3.0
 1.0    4.0    5.0    6.0
" single.txt]
} -body {
    set data [measure::read_wrdata $file]
    list [dict keys $data] [dict get $data v(c)]
} -cleanup {
    removeFile single.txt
} -result {{time v(a) v(b) v(c)} {3.0 6.0}}

test read_wrdata-3 {no header, a scale for each vector, names given} -setup {
    set file [makeFile " 0.0 1.0 0.0 2.0
 1.0 3.0 1.0 4.0
" plain.txt]
} -body {
    set data [measure::read_wrdata $file {a b}]
    list [dict keys $data] [dict get $data b] [lsort [dict keys [measure::read_wrdata $file]]]
} -cleanup {
    removeFile plain.txt
} -result {{time a b} {2.0 4.0} {time v1 v2}}

test read_wrdata-4 {no header, one scale} -setup {
    set file [makeFile " 0.0 1.0 2.0
 1.0 3.0 4.0
" plain.txt]
} -body {
    set data [measure::read_wrdata $file]
    list [dict get $data v1] [dict get $data v2]
} -cleanup {
    removeFile plain.txt
} -result {{1.0 3.0} {2.0 4.0}}

test read_wrdata-5 {a file that ngspice wrote} -setup {
    set folder [makeDirectory wrdata]
    set deck [makeFile "divider
V1 a 0 pwl(0 0 10n 1)
R1 a b 1k
R2 b 0 1k
.control
tran 1n 10n
set wr_vecnames
wrdata [file join $folder out.txt] v(a) v(b)
.endc
.end
" divider.sp $folder]
    exec ngspice -b $deck 2>@1
} -body {
    set data [measure::read_wrdata [file join $folder out.txt]]
    set halves 1
    foreach a [dict get $data v(a)] b [dict get $data v(b)] {
        if {![near $b [expr {$a / 2.0}] 1e-6]} {
            set halves 0
        }
    }
    list $halves [near [lindex [dict get $data time] end] 10e-9 1e-6] \
        [near [lindex [dict get $data v(a)] end] 1.0 1e-6]
} -cleanup {
    removeDirectory wrdata
} -result {1 1 1}

test read_wrdata-6 {a missing file fails} -body {
    measure::read_wrdata [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no readable file*}

test read_wrdata-7 {an empty file fails} -setup {
    set file [makeFile "" empty.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*no data*}

test read_wrdata-8 {a header alone fails} -setup {
    set file [makeFile " time v(a)" header.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result {*no data*}

test read_wrdata-9 {a garbled number fails} -setup {
    set file [makeFile " 0.0 1.0
 1.0 3.O
" garbled.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 2*not a number*}

test read_wrdata-10 {a short row fails} -setup {
    set file [makeFile " 0.0 1.0 0.0 2.0
 1.0 3.0 1.0
" short.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*3 columns, not 4*}

test read_wrdata-11 {names that do not fit the vectors fail} -setup {
    set file [makeFile " 0.0 1.0 0.0 2.0
 1.0 3.0 1.0 4.0
" plain.txt]
} -body {
    measure::read_wrdata $file {a b c}
} -cleanup {
    removeFile plain.txt
} -returnCodes error -match glob -result {*2 vectors, not 3*}

test read_wrdata-12 {scales that differ under a paired header fail} -setup {
    set file [makeFile " time v(a) time v(b)
 0.0 1.0 0.0 2.0
 1.0 3.0 2.0 4.0
" skew.txt]
} -body {
    measure::read_wrdata $file
} -cleanup {
    removeFile skew.txt
} -returnCodes error -match glob -result {*scale columns that differ*}

# the search rule against a node A that balances at a known code
proc fake_node {balance log code} {
    upvar #0 $log probed
    lappend probed $code
    expr {$code <= $balance}
}

proc searched {balance ofs} {
    set ::probed {}
    set result [measure::search_rule [list fake_node $balance ::probed] $ofs]
    list [dict get $result balance] [dict get $result code] [dict get $result err]
}

test search_rule-1 {balances across the range, ofs 25} {
    list [searched 0 25] [searched 24 25] [searched 25 25] [searched 37 25] [searched 62 25] \
        [searched 63 25]
} {{0 0 1} {24 0 1} {25 0 0} {37 12 0} {62 37 0} {63 38 1}}

test search_rule-2 {ofs above the balance saturates at 0} {
    list [searched 10 40] [searched 40 63] [searched 0 0]
} {{10 0 1} {40 0 1} {0 0 0}}

test search_rule-3 {the trial codes from the MSB down} {
    searched 37 25
    set ::probed
} {32 48 40 36 38 37}

test search_rule-4 {an answer that is not 0 or 1 fails} -body {
    measure::search_rule [list apply {{code} {return maybe}}] 25
} -returnCodes error -match glob -result {*answered "maybe"*}

test search_rule-5 {ofs out of range fails} -body {
    measure::search_rule [list fake_node 30 ::probed] 64
} -returnCodes error -match glob -result {*ofs is 0 to 63*}

# root
proc sigmoid {root x} { expr {0.2 - tanh(($x - $root) / 0.05e-6)} }
proc line {root x} { expr {2.0 * ($x - $root)} }

test root-1 {a straight line in one step} {
    near [measure::root {line 3.7} 0 10 1e-9 20] 3.7 1e-12
} 1

test root-2 {a steep falling step, as node A against current} {
    near [measure::root {sigmoid 7.13e-6} 0 20e-6 1e-12 60] [expr {7.13e-6 + 0.05e-6 * 0.5 * log(1.2 / 0.8)}] 1e-6
} 1

test root-3 {a root near the end of the bracket} {
    near [measure::root {line 9.99} 0 10 1e-9 40] 9.99 1e-9
} 1

test root-4 {the same sign at both ends fails} -body {
    measure::root {line 12} 0 10 1e-9 40
} -returnCodes error -match glob -result {*no root*}

test root-5 {a garbled answer fails} -body {
    measure::root {apply {x {return nan}}} 0 10 1e-9 40
} -returnCodes error -match glob -result {*not a number*}

# interpolation
test value_at-1 {halfway between two samples of a rising line} {
    near [measure::value_at {0 1 2 3} {0 10 20 30} 1.5] 15
} 1

test value_at-2 {a falling line, near its end} {
    list [near [measure::value_at {0 2 4} {8 4 0} 3.5] 1] [near [measure::value_at {0 2 4} {8 4 0} 4] 0]
} {1 1}

test value_at-3 {the sample itself at a sample's time} {
    near [measure::value_at {1e-6 2e-6 3e-6} {5 7 -1} 2e-6] 7
} 1

test value_at-4 {a point outside the scale fails} -body {
    measure::value_at {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside*}

test value_at-5 {a garbled value fails} -body {
    measure::value_at {0 1 2} {0 x 2} 0.5
} -returnCodes error -match glob -result {*not a number*}

test value_at-6 {lists of unequal length fail} -body {
    measure::value_at {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*times against*}

test resample-1 {a rising and falling ramp on a finer grid} {
    near_list [measure::resample {0 2 4} {0 4 0} {0 0.5 1 2 3 3.5 4}] {0 1 2 4 2 1 0}
} 1

test resample-2 {a grid point on a sample takes the sample} {
    near_list [measure::resample {0 1e-9 2e-9} {5 -3 7} {1e-9 2e-9}] {-3 7}
} 1

test resample-3 {a grid that leaves the scale fails} -body {
    measure::resample {0 1 2} {0 1 2} {0.5 2.5}
} -returnCodes error -match glob -result {*leaves the scale*}

test resample-4 {a grid that runs backwards fails} -body {
    measure::resample {0 1 2} {0 1 2} {1.5 0.5}
} -returnCodes error -match glob -result {*backwards*}

test resample-5 {a garbled grid point fails} -body {
    measure::resample {0 1 2} {0 1 2} {0.5 y}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
