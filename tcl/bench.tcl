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

# channel_core with code, cal and pre from the bench, a current into DIN, and
# the photomultiplier behind its cable; pulses is a list of {pe time}
proc bench::core_deck {setup header name pulses} {
    variable root
    variable cells
    set vdd [dict get $setup vdd]
    set current 0
    foreach pulse $pulses {
        lassign $pulse pe time
        append current " + pmt_pulse($pe, $time)"
    }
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

* code and calibration from the bench; preset held through every operating
* point, so the mout servo settles fast, and released 20 ns into a transient
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcal cal 0 0
Vpre pre 0 pwl(0 $vdd 20n $vdd 20.1n 0)

* photomultiplier and dc current into DIN
Bpmt anode 0 I=0$current
xinput anode inp inn pmt_input
Iinject 0 xdut.din 0

* channel
xdut inp inn code0 code1 code2 code3 code4 code5 pre cal vref vtgt vmid tot cmp vdd 0 channel_core
xload tot 0 0 vdd vdd tot_buffered sky130_fd_sc_hd__buf_4
Cload tot 0 50f
.end"
    close $out
    return $file
}

proc bench::session {deck} {
    spice::open $deck "optran 1 1 1 1u 100u 0"
}

proc bench::set_code {session code vdd} {
    for {set bit 0} {$bit < 6} {incr bit} {
        spice::alter $session vcode$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]
    }
}

proc bench::set_mode {session cal vdd} {
    spice::alter $session vcal dc=[expr {$cal * $vdd}]
}

# The channel core has no latch, and where Newton and its stepping fail the
# operating point comes from ngspice's transient fallback, which is taken here
# once the reference is seen to be running. The fallback runs 100 us, long
# enough for the MOUT servo to settle (see bench::session).
proc bench::op {session} {
    spice::op $session 1
    if {[spice::value $session v(xdut.xdac.xref.vr)] < 0.2} {
        error "bench: the reference is not running at this operating point"
    }
}

proc bench::cmp_high {session vdd code} {
    set_code $session $code $vdd
    op $session
    expr {[spice::value $session v(cmp)] > 0.5 * $vdd}
}

# the search's rule by operating points, CAL high as in the search
proc bench::rule {session vdd} {
    variable ofs
    set_mode $session 1 $vdd
    set result [measure::search_rule [list bench::cmp_high $session $vdd] $ofs]
    set_mode $session 0 $vdd
    return $result
}

proc bench::node_a_above {session current} {
    spice::alter $session iinject dc=$current
    op $session
    expr {[spice::value $session v(xdut.a)] - [spice::value $session v(vtgt)]}
}

# DC current into DIN that brings node A to VTGT at a code, CAL low; a guess
# narrows the first bracket, and the full range is searched when it misses
proc bench::trip_current {session vdd code {guess {}}} {
    set_mode $session 0 $vdd
    set_code $session $code $vdd
    set probe [list bench::node_a_above $session]
    if {$guess eq "" || [catch {measure::root $probe [expr {max($guess - 1e-6, 0.1e-6)}] [expr {$guess + 1e-6}] 10e-9 12} current]} {
        set current [measure::root $probe 1e-6 16e-6 10e-9 14]
    }
    node_a_above $session $current
    return $current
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

proc bench::report {name value} {
    puts "$name = $value"
}
