package require Tcl 8.6

set bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $bench_root tcl measure.tcl]
source [file join $bench_root tcl spice.tcl]

namespace eval bench {
    variable root $::bench_root
    variable cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    variable ofs 25
    variable disc_devices {
        pm0 {sky130_fd_pr__pfet_01v8 din din vdd}
        pm1 {sky130_fd_pr__pfet_01v8 a din vdd}
        cascode {sky130_fd_pr__nfet_01v8 a vbc idac}
        base {sky130_fd_pr__nfet_01v8 idac ibias vss}
    }
}

# Extraction renumbers the drawn discriminator's devices and splits them into
# fingers, so a device is found by its model and nets, with drain and source
# either way round. The model reports the same current for a finger drawn
# the other way round, so the fingers simply add.
proc bench::disc_device {name} {
    variable disc_devices
    lassign [dict get $disc_devices $name] model drain gate source
    set in [open $::env(SIGNOFF_NETLIST)]
    set text [string tolower [read $in]]
    close $in
    regsub -all {\n\+} $text " " text
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq {.subckt disc}} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        lassign $words instance d g s body device
        if {![string match x* $instance] || $device ne $model || $g ne $gate} continue
        if {[lsort [list $d $s]] eq [lsort [list $drain $source]]} {
            lappend found @m.xdut.xdisc.$instance.m$model
        }
    }
    if {$found eq ""} { error "bench: no $name ($model $drain $gate $source) in the discriminator" }
    return $found
}

# vectors to save for a parameter of a discriminator device
proc bench::disc_vectors {name parameter} {
    lmap probe [disc_device $name] { string cat $probe \[$parameter\] }
}

# a parameter summed over the fingers, as an ngspice expression
proc bench::disc_sum {name parameter} {
    return "([join [disc_vectors $name $parameter] +])"
}

# a parameter of the first finger
proc bench::disc_first {name parameter} {
    string cat [lindex [disc_device $name] 0] \[$parameter\]
}

# A copy of the netlist in which one device of a cell, found by its drain and
# gate nets, takes its gate from a node of its own, so that a probe can open
# the loop through that gate. Continuation lines are joined in the copy.
proc bench::split_gate {text cell drain gate node} {
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string equal -nocase [lindex $words 1] $cell]}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [llength $words] > 5
                && [string equal -nocase [lindex $words 1] $drain]
                && [string equal -nocase [lindex $words 2] $gate]} {
            incr found
            set line [join [lreplace $words 2 2 $node]]
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "bench: $found devices in $cell with drain $drain and gate $gate, not one"
    }
    join $lines \n
}

proc bench::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "bench: $name is not set; run the bench through signoff"
        }
    }
    if {![file readable $::env(SIGNOFF_HEADER)]} {
        error "bench: no header $::env(SIGNOFF_HEADER)"
    }
    return [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
        dir $::env(SIGNOFF_DIR) vdd $::env(SIGNOFF_VDD)]
}

# The same corner without mismatch differs from a sample's header by one parameter.
proc bench::nominal_header {setup} {
    set in [open [dict get $setup header]]
    set text [read $in]
    close $in
    set count [regsub -all -line {^\.param MC_MM_SWITCH=1\s*$} $text {.param MC_MM_SWITCH=0} text]
    set file [file join [dict get $setup dir] header_nominal.spice]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

# channel_core with code, cal and pre from the bench and a current into DIN.
# input picks what drives INP: cable (the photomultiplier behind its cable, with
# pulses as a list of {pe time}), rest (the termination alone, for dc work) or
# a list of {time volts} pairs replayed at the termination. extra holds more
# lines for the bench, such as sources that pulses refer to. With a release
# time, CAL is high as in the search, PRE falls at that time and CAL eight
# clocks (400 ns) later, as the search logic releases them.
proc bench::core_deck {setup header name pulses {input cable} {extra {}} {release {}}} {
    variable root
    variable cells
    set vdd [dict get $setup vdd]
    set file [file join [dict get $setup dir] $name.sp]
    set out [open $file w]
    puts $out "$name"
    puts $out ".include [file normalize $header]"
    puts $out ".include [file normalize [dict get $setup netlist]]"
    foreach level {spice/channel.sp spice/dac.sp benches/include/pmt.sp benches/include/levels.sp} {
        puts $out ".include [file join $root $level]"
    }
    puts $out ".include $cells"
    puts $out "
* supply and bench voltages
Vdd vdd 0 $vdd
Vtarget target_s 0 [expr {$vdd / 2.0}]
Rtarget target_s vtgt 1k
Ctarget vtgt 0 10p
Vreference reference_s 0 {vref_level}
Rreference reference_s vref 1k
Creference vref 0 10p
Vmid mid_s 0 {vmid_level}
Rmid mid_s vmid 1k
Cmid vmid 0 10p

* code as one value, so that a dc sweep steps through the codes
Vcode code_value 0 0"
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        puts $out "Bcode$bit code$bit 0 V=$vdd*(floor((v(code_value)+0.5)/$weight)-2*floor((v(code_value)+0.5)/[expr {2 * $weight}]))"
    }
    if {$release eq ""} {
        puts $out "
* calibration from the bench; preset held through every operating point, so
* the mout servo settles fast, and released 20 ns into a transient
Vcal cal 0 0
Vpre pre 0 pwl(0 $vdd 20n $vdd 20.1n 0)"
    } else {
        set fall [expr {$release + 0.1e-9}]
        set unmask [expr {$release + 400e-9}]
        puts $out "
* preset released, then calibration, as at the end of the search
Vcal cal 0 pwl(0 $vdd $unmask $vdd [expr {$unmask + 0.1e-9}] 0)
Vpre pre 0 pwl(0 $vdd $release $vdd $fall 0)"
    }
    puts $out "Iinject 0 xdut.din 0\nIramp 0 xdut.din pwl(0 0 1 0)\n"
    switch -- [lindex $input 0] {
        cable {
            set current 0
            foreach pulse $pulses {
                lassign $pulse pe time
                append current " + pmt_pulse($pe, $time)"
            }
            puts $out "* photomultiplier behind its cable"
            puts $out "Bpmt anode 0 I=$current"
            puts $out "xinput anode inp inn pmt_input"
        }
        rest {
            # the cable is a short at dc, so the dc decks keep pmt_input's
            # termination, series resistors and pads alone
            puts $out "Rterm term bias 50"
            puts $out "Rseries_p term inp 1k
Cpad_p inp 0 0.5p
Rseries_n inn bias 1k
Cpad_n inn 0 0.5p
xbias bias input_bias"
        }
        term {
            # The cable only slows a transient, so a pulse comes from the
            # termination's recorded Thevenin voltage behind the 25 ohm of the
            # terminated cable, scaled by a number of photoelectrons or a node.
            lassign $input - points scale
            if {$scale eq ""} {
                set scale 1
            }
            puts $out "* termination voltage of a pulse, recorded behind the cable"
            puts $out "Vterm term_unit 0 pwl("
            foreach {time volts} $points {
                puts $out "+ $time $volts"
            }
            puts $out "+ )"
            puts $out "Bterm term_source 0 V=v(bias)+v(term_unit)*$scale"
            puts $out "Rsource term_source term 25"
            puts $out "Rseries_p term inp 1k
Cpad_p inp 0 0.5p
Rseries_n inn bias 1k
Cpad_n inn 0 0.5p
xbias bias input_bias"
        }
        default {
            error "bench: input is cable, rest or term, not \"[lindex $input 0]\""
        }
    }
    if {$extra ne ""} {
        puts $out "\n[join $extra \n]"
    }
    puts $out "
* channel
xdut inp inn code0 code1 code2 code3 code4 code5 pre cal vref vtgt vmid tot cmp vdd 0 channel_core
xload tot 0 0 vdd vdd tot_buffered sky130_fd_sc_hd__buf_4
Cload tot 0 50f
.end"
    close $out
    return $file
}

# the photomultiplier, cable and termination alone, for the voltage at the
# termination that a term deck replays
proc bench::pulse_deck {setup name pulses} {
    variable root
    set current 0
    foreach pulse $pulses {
        lassign $pulse pe time
        append current " + pmt_pulse($pe, $time)"
    }
    set file [file join [dict get $setup dir] $name.sp]
    set out [open $file w]
    puts $out "$name"
    puts $out ".include [file join $root benches/include/pmt.sp]"
    puts $out ".include [file join $root benches/include/levels.sp]"
    puts $out "Bpmt anode 0 I=$current"
    puts $out "xinput anode inp inn pmt_input"
    puts $out ".end"
    close $out
    return $file
}

# The Thevenin voltage at the termination above its rest level, behind 25 ohm,
# for one photoelectron at 50 ns: the loaded voltage plus 25 ohm times the
# current into INP's series resistor. The cable and the termination are linear
# and time-invariant, so one simulation per bench serves every later call, as
# long as it lasts as long as the longest call needs.
proc bench::Response {setup length} {
    variable response
    if {[info exists response] && [lindex [dict get $response times] end] >= $length} {
        return $response
    }
    set session [spice::open [pulse_deck $setup response {{1 50e-9}}]]
    set file [file join [dict get $setup dir] response.txt]
    spice::send $session "tran 0.05n $length 0 0.1n"
    spice::send $session "let open = v(xinput.term) - v(xinput.bias) + 25 * (v(xinput.term) - v(inp)) / 1k"
    spice::send $session "wrdata $file open"
    spice::close $session
    set data [measure::read_wrdata $file {open}]
    set rest [lindex [dict get $data open] 0]
    set response [dict create times [dict get $data time] \
        volts [lmap level [dict get $data open] {expr {$level - $rest}}]]
    return $response
}

# The voltage for the pulses, each a list of {pe time}, as a pwl of {time
# volts} pairs: the response scaled and shifted for each pulse and summed. Every
# point of a pwl is a breakpoint, so it is replayed on a 0.5 ns grid from just
# before the first pulse arrives, and on a 1 ns grid from 100 ns later.
proc bench::termination {setup pulses stop} {
    set first [tcl::mathfunc::min {*}[lmap pulse $pulses {lindex $pulse 1}]]
    set response [Response $setup [expr {$stop - $first + 50e-9}]]
    set times [dict get $response times]
    set volts [dict get $response volts]
    set peak [measure::max_abs $volts]
    set start 0
    foreach time $times level $volts {
        if {abs($level) > 1e-6 * $peak} {
            set start [expr {max($time + $first - 50e-9 - 1e-9, 0)}]
            break
        }
    }
    set grid {}
    for {set time $start} {$time <= $stop} {set time [expr {$time + $step}]} {
        if {$time > 0} {
            lappend grid $time
        }
        set step [expr {$time < $start + 100e-9 ? 0.5e-9 : 1e-9}]
    }
    set levels [lrepeat [llength $grid] 0.0]
    foreach pulse $pulses {
        lassign $pulse pe time
        set shift [expr {$time - 50e-9}]
        set index 0
        while {$index < [llength $grid] && [lindex $grid $index] - $shift < [lindex $times 0]} {
            incr index
        }
        set shifted [lmap point [lrange $grid $index end] {expr {$point - $shift}}]
        foreach level [measure::resample $times $volts $shifted] {
            lset levels $index [expr {[lindex $levels $index] + $pe * $level}]
            incr index
        }
    }
    set points {0 0}
    foreach time $grid level $levels {
        lappend points $time $level
    }
    return $points
}

proc bench::set_code {session code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "bench: code is 0 to 63, not \"$code\""
    }
    spice::alter $session vcode dc=$code
}

proc bench::set_mode {session cal vdd} {
    spice::alter $session vcal dc=[expr {$cal * $vdd}]
}

# peak fall of PM0's current for the pulses of the deck
proc bench::din_peak {session from to} {
    spice::send $session "save v(inp) v(xdut.a) v(tot) [disc_vectors pm0 id]"
    spice::send $session "tran 0.05n $to 0 0.2n"
    spice::send $session "let pm0_id = [disc_sum pm0 id]"
    spice::send $session "meas tran idle avg pm0_id from=[expr {$from - 20e-9}] to=$from"
    spice::send $session "meas tran least min pm0_id from=$from to=$to"
    spice::send $session "meas tran inp_idle avg v(inp) from=[expr {$from - 20e-9}] to=$from"
    spice::send $session "meas tran inp_least min v(inp) from=$from to=$to"
    set idle [expr {abs([spice::value $session idle])}]
    set least [expr {abs([spice::value $session least])}]
    set peak [expr {[spice::value $session inp_idle] - [spice::value $session inp_least]}]
    return [dict create din_peak [expr {$idle - $least}] inp_peak $peak]
}

# Newton and its gmin and source stepping fail on the channel core (a node
# between two switches that are both off floats, and the self-biased references
# also have a zero-current solution), so dc work takes every point as a
# transient from the point before and the first one from power-up. 30 us covers
# the references' start-up; the MOUT servo does not bear on these figures.
proc bench::dc_session {deck} {
    spice::open $deck "optran 0 0 0 1u 30u 0"
}

# a fresh session whose first transient starts from 100 us after power-up, so
# that no earlier analysis can leave the MOUT servo in another state
proc bench::pulse_session {deck} {
    spice::open $deck "optran 0 0 0 500n 100u 0"
}

# one analysis with its vectors written to the run folder and read back, keyed
# by the vectors' own names and by the first column as time
proc bench::Record {session analysis prefix vectors} {
    variable sweeps
    spice::send $session "save [join $vectors]"
    spice::send $session $analysis
    set file [file join $::env(SIGNOFF_DIR) ${prefix}_[incr sweeps(count)].txt]
    spice::send $session "wrdata $file [join $vectors]"
    set names [lmap vector $vectors {regsub -all {[^a-z0-9]+} [string tolower $vector] _}]
    set data [measure::read_wrdata $file $names]
    foreach vector $vectors name $names {
        dict set data $vector [dict get $data $name]
    }
    return $data
}

proc bench::Sweep {session sweep vectors} {
    set data [Record $session "dc $sweep" sweep $vectors]
    dict set data sweep [dict get $data time]
    return $data
}

proc bench::Running {data} {
    foreach level [dict get $data v(xdut.xdac.xref.vr)] {
        if {$level < 0.2} {
            error "bench: the reference is not running in a dc sweep"
        }
    }
}

# A dc sweep over the half of the codes that holds the probed one; the rule's
# first probe, 32, decides which half it needs.
proc bench::Probe {session vdd code} {
    variable table
    if {![dict exists $table($session) $code]} {
        set first [expr {$code < 32 ? 0 : 32}]
        set data [Sweep $session "vcode $first [expr {$first + 31}] 1" {v(cmp) v(xdut.xdac.xref.vr)}]
        Running $data
        if {[llength [dict get $data v(cmp)]] != 32} {
            error "bench: the code sweep gave [llength [dict get $data v(cmp)]] points, not 32"
        }
        foreach level [dict get $data v(cmp)] {
            dict set table($session) $first [expr {$level > 0.5 * $vdd}]
            incr first
        }
    }
    dict get $table($session) $code
}

# The search's rule on dc sweeps of the codes, CAL high as in the search and no
# current at DIN
proc bench::rule_sweep {session vdd} {
    variable ofs
    variable table
    set table($session) {}
    set_mode $session 1 $vdd
    spice::alter $session iinject dc=0
    set result [measure::search_rule [list bench::Probe $session $vdd] $ofs]
    set_mode $session 0 $vdd
    return $result
}

# A slow ramp of the current into DIN in a transient, PRE held so that the
# MOUT servo stays put. Each dc point of the core needs ngspice's transient
# fallback (the servo integrator behind the preset switch has no well-defined
# dc state), and near the trip point one such fallback ran for more than
# 10 minutes, so the trip is found on a ramp instead. Node A lags the ramp by
# some 35 ns, so a second, narrower ramp over 10 us around the first crossings
# brings the error to 15 nA at most. A first ramp wider than 0.5 uA only
# places the second, and takes 2.5 us.
proc bench::Ramp {session vdd from to vectors {duration 10e-6}} {
    set settle 0.2e-6
    set stop [expr {$settle + $duration}]
    spice::send $session "alter @vpre\[pwl\] = \[ 0 $vdd 1 $vdd \]"
    spice::send $session "alter @iramp\[pwl\] = \[ 0 $from $settle $from $stop $to \]"
    set data [Record $session "tran 5n $stop 0 5n" ramp $vectors]
    spice::send $session "alter @iramp\[pwl\] = \[ 0 0 1 0 \]"

    # points from the start of the ramp on, as currents
    set times [dict get $data time]
    set start [lsearch -bisect -real $times $settle]
    if {$start < 0 || [lindex $times $start] < $settle} {
        incr start
    }
    foreach vector $vectors {
        dict set data $vector [lrange [dict get $data $vector] $start end]
    }
    dict set data sweep [lmap time [lrange $times $start end] {
        expr {$from + ($to - $from) * ($time - $settle) / $duration}
    }]
    return $data
}

# DC current into DIN at which TOT first rises at a code, CAL low, with the
# disc's figures there and the current that brings node A to VTGT. A ramp over
# the range, or over 0.1 to 16 uA when the range misses, finds both
# crossings, and a slow ramp from 0.5 uA below the first to 0.5 uA above the
# second gives them. The driver's own offset puts TOT's flip some 5% of the
# threshold ahead of node A's without mismatch, and up to a third of it either
# way with mismatch; near the flip TOT chatters on so slow a ramp.
proc bench::trip_sweep {session vdd code low high} {
    set_mode $session 0 $vdd
    set_code $session $code $vdd
    spice::alter $session iinject dc=0
    set pm0 [disc_vectors pm0 id]
    set pm1 [disc_vectors pm1 id]
    set margins [list [disc_first pm1 vds] [disc_first pm1 vdsat] [disc_first cascode vds] [disc_first cascode vdsat]]
    set vectors [list v(xdut.a) v(vtgt) v(tot) v(xdut.xdac.xref.vr) {*}$pm0 {*}$pm1 {*}$margins]
    set low [expr {max($low, 0.05e-6)}]
    set ranges [list $low $high 0.1e-6 16e-6]
    set fine 0
    for {set pass 0} {$pass < 3 && [llength $ranges] > 0} {incr pass} {
        set ranges [lassign $ranges from to]
        set duration [expr {$fine || $to - $from <= 0.5e-6 ? 10e-6 : 2.5e-6}]
        set data [Ramp $session $vdd $from $to $vectors $duration]
        Running $data
        set currents [dict get $data sweep]
        if {[catch {measure::first_crossing $currents [dict get $data v(tot)] [expr {0.5 * $vdd}] rise} current]} {
            continue
        }
        set above [lmap a [dict get $data v(xdut.a)] target [dict get $data v(vtgt)] {expr {$a - $target}}]
        if {!$fine && $to - $from > 0.5e-6} {
            set first $current
            set last $current
            if {![catch {measure::first_crossing $currents $above 0 either} node_a]} {
                set first [expr {min($first, $node_a)}]
                set last [expr {max($last, $node_a)}]
            }
            set ranges [list [expr {max($first - 0.5e-6, 0.05e-6)}] [expr {$last + 0.5e-6}]]
            set fine 1
            continue
        }
        set result [dict create current $current]
        if {![catch {measure::first_crossing $currents $above 0 either} node_a]} {
            dict set result node_a_current $node_a
        }
        foreach name {pm0 pm1} {
            set sum 0
            foreach vector [set $name] {
                set sum [expr {$sum + [measure::value_at $currents [dict get $data $vector] $current]}]
            }
            dict set result ${name}_id $sum
        }
        foreach name {pm1_vds pm1_vdsat cascode_vds cascode_vdsat} vector $margins {
            dict set result $name [measure::value_at $currents [dict get $data $vector] $current]
        }
        return $result
    }
    error "bench: TOT does not rise at code $code between 0.1 and 16 uA"
}

proc bench::report {name value} {
    puts "$name = $value"
}
