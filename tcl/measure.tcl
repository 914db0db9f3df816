package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export dac_linearity count_pulses pulse_widths first_crossing \
        worst max_abs min_abs read_wrdata search_rule root value_at resample \
        read_ac tian_loop ratio_loop phase_margin peak_gain
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

proc measure::Numbers {values what} {
    variable number
    foreach value $values {
        if {![regexp $number [string trim $value]]} {
            error "measure: $what holds \"$value\", not a number"
        }
    }
    return $values
}

proc measure::Waveform {times values} {
    Numbers $times times
    Numbers $values values
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: a waveform needs two samples or more"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "measure: time runs backwards at $time"
        }
        set previous $time
    }
}

# every crossing of level as {time rise|fall}, by linear interpolation
proc measure::Crossings {times values level} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            set direction rise
        } elseif {$v0 >= $level && $v1 < $level} {
            set direction fall
        } else {
            set t0 $t1
            set v0 $v1
            continue
        }
        set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        lappend found [list $time $direction]
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::InWindow {time from to} {
    expr {($from eq "" || $time >= $from) && ($to eq "" || $time <= $to)}
}

proc measure::first_crossing {times values level direction {from {}}} {
    Waveform $times $values
    Numbers [list $level] level
    if {$direction ni {rise fall either}} {
        error "measure: direction is rise, fall or either, not \"$direction\""
    }
    foreach crossing [Crossings $times $values $level] {
        lassign $crossing time sense
        if {$from ne "" && $time < $from} continue
        if {$direction eq "either" || $direction eq $sense} {
            return $time
        }
    }
    error "measure: no $direction crossing of $level"
}

proc measure::count_pulses {times values threshold {from {}} {to {}}} {
    Waveform $times $values
    Numbers [list $threshold] threshold
    set count 0
    foreach crossing [Crossings $times $values $threshold] {
        lassign $crossing time sense
        if {$sense eq "rise" && [InWindow $time $from $to]} {
            incr count
        }
    }
    return $count
}

# Widths of the pulses that rise inside the window. A pulse that never falls
# again is an error, because a stuck output must not read as a shorter list.
proc measure::pulse_widths {times values threshold {from {}} {to {}}} {
    Waveform $times $values
    Numbers [list $threshold] threshold
    set widths {}
    set start {}
    foreach crossing [Crossings $times $values $threshold] {
        lassign $crossing time sense
        if {$sense eq "rise" && [InWindow $time $from $to]} {
            set start $time
        } elseif {$sense eq "fall" && $start ne ""} {
            lappend widths [expr {$time - $start}]
            set start {}
        }
    }
    if {$start ne ""} {
        error "measure: the pulse that rises at $start never falls"
    }
    return $widths
}

# linear interpolation of values at x, in a scale that rises
proc measure::value_at {scale values x} {
    Waveform $scale $values
    Numbers [list $x] x
    if {$x < [lindex $scale 0] || $x > [lindex $scale end]} {
        error "measure: $x lies outside [lindex $scale 0] to [lindex $scale end]"
    }
    set index [lsearch -bisect -real $scale $x]
    if {$index == [llength $scale] - 1} {
        return [lindex $values end]
    }
    set x0 [lindex $scale $index]
    set x1 [lindex $scale $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$x1 == $x0} {
        return $v0
    }
    expr {$v0 + ($x - $x0) * ($v1 - $v0) / double($x1 - $x0)}
}

# values at every point of a rising grid inside the scale, in one pass
proc measure::resample {scale values grid} {
    Waveform $scale $values
    Numbers $grid grid
    if {[llength $grid] == 0} {
        return {}
    }
    if {[lindex $grid 0] < [lindex $scale 0] || [lindex $grid end] > [lindex $scale end]} {
        error "measure: the grid [lindex $grid 0] to [lindex $grid end] leaves the scale [lindex $scale 0] to [lindex $scale end]"
    }
    set result {}
    set index 0
    set last [expr {[llength $scale] - 1}]
    set previous [lindex $grid 0]
    foreach x $grid {
        if {$x < $previous} {
            error "measure: the grid runs backwards at $x"
        }
        set previous $x
        while {$index < $last - 1 && [lindex $scale $index+1] < $x} {
            incr index
        }
        set x0 [lindex $scale $index]
        set x1 [lindex $scale $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$x1 == $x0} {
            lappend result $v0
        } else {
            lappend result [expr {$v0 + ($x - $x0) * ($v1 - $v0) / double($x1 - $x0)}]
        }
    }
    return $result
}

proc measure::max_abs {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    Numbers $values values
    set most 0.0
    foreach value $values {
        set most [expr {max($most, abs($value))}]
    }
    return $most
}

proc measure::min_abs {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    Numbers $values values
    set least [expr {abs([lindex $values 0])}]
    foreach value $values {
        set least [expr {min($least, abs($value))}]
    }
    return $least
}

# the value farthest from zero, with its sign
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    Numbers $values values
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# End-point linearity of 64 currents in code order. A falling DAC (a sink
# measured as negative current) gives a negative lsb and the same DNL and INL.
proc measure::dac_linearity {currents} {
    if {[llength $currents] != 64} {
        error "measure: a 6-bit DAC needs 64 currents, not [llength $currents]"
    }
    Numbers $currents currents
    set first [lindex $currents 0]
    set lsb [expr {([lindex $currents end] - $first) / 63.0}]
    if {$lsb == 0.0} {
        error "measure: the DAC's end points are equal"
    }
    set monotonic 1
    set dnl {}
    set inl {}
    for {set code 1} {$code < 64} {incr code} {
        set step [expr {([lindex $currents $code] - [lindex $currents $code-1]) / $lsb}]
        if {$step <= 0.0} {
            set monotonic 0
        }
        lappend dnl [expr {$step - 1.0}]
        lappend inl [expr {([lindex $currents $code] - $first) / $lsb - $code}]
    }
    return [dict create lsb $lsb monotonic $monotonic dnl_max [max_abs $dnl] \
        inl_max [max_abs $inl]]
}

# ngspice wrdata: each vector follows its own copy of the scale unless
# wr_singlescale was set, and wr_vecnames adds a header line.
proc measure::read_wrdata {file {names {}}} {
    variable number
    if {![file readable $file]} {
        error "measure: no readable file $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle

    set header {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {$header eq "" && [llength $rows] == 0 && ![regexp $number [lindex $words 0]]} {
            set header $words
            continue
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "measure: $file line $line_number holds \"$word\", not a number"
            }
        }
        if {[llength $rows] && [llength $words] != [llength [lindex $rows 0]]} {
            error "measure: $file line $line_number has [llength $words] columns, not [llength [lindex $rows 0]]"
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "measure: $file holds no data"
    }
    set columns [llength [lindex $rows 0]]
    if {$header ne "" && [llength $header] != $columns} {
        error "measure: $file names [llength $header] columns but has $columns"
    }
    for {set i 0} {$i < $columns} {incr i} {
        set column($i) [lmap row $rows {lindex $row $i}]
    }

    # one scale per vector, or a single scale
    set paired [expr {$columns >= 4 && $columns % 2 == 0}]
    if {$header ne ""} {
        set paired [expr {$paired && [lindex $header 2] eq [lindex $header 0]}]
    }
    for {set i 2} {$paired && $i < $columns} {incr i 2} {
        if {$column($i) ne $column(0)} {
            if {$header ne ""} {
                error "measure: $file has scale columns that differ"
            }
            set paired 0
        }
    }
    set vector_columns {}
    for {set i 1} {$i < $columns} {incr i [expr {$paired ? 2 : 1}]} {
        lappend vector_columns $i
    }
    if {[llength $vector_columns] == 0} {
        error "measure: $file holds a scale and no vector"
    }

    if {[llength $names] == 0} {
        if {$header ne ""} {
            set names [lmap i $vector_columns {lindex $header $i}]
        } else {
            set names {}
            for {set n 1} {$n <= [llength $vector_columns]} {incr n} {
                lappend names v$n
            }
        }
    }
    if {[llength $names] != [llength $vector_columns]} {
        error "measure: $file has [llength $vector_columns] vectors, not [llength $names]"
    }
    set scale [expr {$header ne "" ? [lindex $header 0] : "time"}]
    set result [dict create $scale $column(0)]
    foreach name $names i $vector_columns {
        if {[dict exists $result $name]} {
            error "measure: $file names $name twice"
        }
        dict set result $name $column($i)
    }
    return $result
}

# The search by operating points. probe takes a code and answers 1 when node A
# is above VTGT there; CMP high keeps the bit, from the MSB down.
proc measure::search_rule {probe ofs} {
    if {![string is integer -strict $ofs] || $ofs < 0 || $ofs > 63} {
        error "measure: ofs is 0 to 63, not \"$ofs\""
    }
    set balance 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$balance | (1 << $bit)}]
        set answer [{*}$probe $trial]
        if {![string is boolean -strict $answer]} {
            error "measure: the probe answered \"$answer\" at code $trial"
        }
        if {$answer} {
            set balance $trial
        }
    }
    set code [expr {max($balance - $ofs, 0)}]
    set err [expr {$balance < $ofs || $balance == 63}]
    return [dict create balance $balance code $code err $err]
}


# Root of a probe by false position with the Illinois step. probe takes x and
# returns f(x); f(low) and f(high) must differ in sign. Stops when the bracket
# is narrower than tolerance or after count probes.
proc measure::root {probe low high tolerance count} {
    Numbers [list $low $high $tolerance] root
    if {$low >= $high} {
        error "measure: root needs low below high, not $low and $high"
    }
    set a $low
    set b $high
    set fa [Numbers [{*}$probe $a] "the probe's answer"]
    set fb [Numbers [{*}$probe $b] "the probe's answer"]
    if {$fa == 0} { return $a }
    if {$fb == 0} { return $b }
    if {$fa * $fb > 0} {
        error "measure: no root between $low and $high"
    }
    set side 0
    set c $a
    for {set i 0} {$i < $count && abs($b - $a) > $tolerance} {incr i} {
        set c [expr {($fa * $b - $fb * $a) / ($fa - $fb)}]
        set fc [Numbers [{*}$probe $c] "the probe's answer"]
        if {$fc == 0} {
            return $c
        }
        if {$fc * $fb > 0} {
            set b $c
            set fb $fc
            if {$side == -1} { set fa [expr {$fa / 2.0}] }
            set side -1
        } else {
            set a $c
            set fa $fc
            if {$side == 1} { set fb [expr {$fb / 2.0}] }
            set side 1
        }
    }
    return [expr {($fa * $b - $fb * $a) / ($fa - $fb)}]
}

# ac vectors written by wrdata, each as its frequency, real and imaginary
# columns; every vector comes back as a list of {re im} pairs
proc measure::read_ac {file names} {
    variable number
    if {[llength $names] == 0} {
        error "measure: read_ac needs the names of the vectors"
    }
    if {![file readable $file]} {
        error "measure: no readable file $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle

    set width [expr {3 * [llength $names]}]
    set frequencies {}
    foreach name $names {
        set vector($name) {}
    }
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $width} {
            error "measure: $file line $line_number has [llength $words] columns, not $width"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "measure: $file line $line_number holds \"$word\", not a number"
            }
        }
        set frequency [lindex $words 0]
        foreach {scale re im} $words name $names {
            if {$scale != $frequency} {
                error "measure: $file line $line_number has scale columns that differ"
            }
            lappend vector($name) [list $re $im]
        }
        lappend frequencies $frequency
    }
    if {[llength $frequencies] == 0} {
        error "measure: $file holds no data"
    }
    set result [dict create frequency $frequencies]
    foreach name $names {
        dict set result $name $vector($name)
    }
    return $result
}

proc measure::Complex {value what} {
    if {[llength $value] != 2} {
        error "measure: $what holds \"$value\", not a complex pair"
    }
    Numbers $value $what
}

proc measure::Cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::Cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::Cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    if {$norm == 0.0} {
        error "measure: complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Loop gain from a series voltage probe and a shunt current probe at one break
# (Tian's method). vx and vy are the probe's driving and loaded sides with the
# voltage injected, iv the probe's current with the current injected.
proc measure::tian_loop {vx vy iv} {
    if {[llength $vx] != [llength $vy] || [llength $vx] != [llength $iv]} {
        error "measure: tian_loop needs vectors of one length"
    }
    set loop {}
    foreach x $vx y $vy i $iv {
        Complex $x vx
        Complex $y vy
        Complex $i iv
        set tv [Cdiv [list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]] $y]
        set ti [Cdiv [list [expr {-[lindex $i 0]}] [expr {-[lindex $i 1]}]] [Cadd {1 0} $i]]
        lappend loop [Cdiv [Cadd [Cmul $tv $ti] {-1 0}] [Cadd [Cadd $tv $ti] {2 0}]]
    }
    return $loop
}

# loop gain from the impedance at a node with the loop closed and opened
proc measure::ratio_loop {open closed} {
    if {[llength $open] != [llength $closed]} {
        error "measure: ratio_loop needs vectors of one length"
    }
    lmap o $open c $closed {
        Complex $o open
        Complex $c closed
        Cadd [Cdiv $o $c] {-1 0}
    }
}

# Unity-gain frequency and phase margin at the first fall of |T| through 1,
# interpolated in log frequency. The phase is unwrapped from the first point,
# so a loop that passes -180 degrees before unity gain gives a negative margin.
proc measure::phase_margin {frequencies loop} {
    Numbers $frequencies frequencies
    if {[llength $frequencies] != [llength $loop]} {
        error "measure: [llength $frequencies] frequencies against [llength $loop] loop gains"
    }
    if {[llength $frequencies] < 2} {
        error "measure: a loop gain needs two frequencies or more"
    }
    set pi [expr {acos(-1.0)}]
    set previous {}
    set magnitudes {}
    set phases {}
    foreach frequency $frequencies value $loop {
        Complex $value loop
        if {$frequency <= 0 || ($previous ne "" && $frequency <= $previous)} {
            error "measure: frequencies must be positive and rising, not $frequency after $previous"
        }
        set previous $frequency
        lassign $value re im
        set phase [expr {atan2($im, $re)}]
        if {[llength $phases]} {
            set last [lindex $phases end]
            set phase [expr {$phase + 2.0 * $pi * round(($last - $phase) / (2.0 * $pi))}]
        }
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
    }
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes $i+1]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set f0 [expr {log10([lindex $frequencies $i])}]
            set f1 [expr {log10([lindex $frequencies $i+1])}]
            set share [expr {$m0 == $m1 ? 0.0 : log10($m0) / (log10($m0) - log10($m1))}]
            set phase [expr {[lindex $phases $i] + $share * ([lindex $phases $i+1] - [lindex $phases $i])}]
            return [dict create ugf [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}] \
                pm_deg [expr {180.0 + $phase * 180.0 / $pi}]]
        }
    }
    error "measure: the loop gain does not fall through 1"
}

# largest magnitude of a loop gain
proc measure::peak_gain {loop} {
    if {[llength $loop] == 0} {
        error "measure: no loop gain"
    }
    set most 0.0
    foreach value $loop {
        Complex $value loop
        set most [expr {max($most, hypot([lindex $value 0], [lindex $value 1]))}]
    }
    return $most
}
