package require Tcl 8.6

set records_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $records_root tcl bench.tcl]

namespace eval records {
    variable root $::records_root
    variable osdi [file join $::records_root build model channel.osdi]
}

# The parameter set that the model bench wrote at this corner. make records
# runs that bench into build/records/model first; RECORDS_MODEL names another
# run folder of it.
proc records::parameter_file {corner} {
    variable root
    set folder [file join $root build records model]
    if {[info exists ::env(RECORDS_MODEL)] && $::env(RECORDS_MODEL) ne ""} {
        set folder [file normalize $::env(RECORDS_MODEL)]
    }
    set file [file join $folder spec model $corner model_parameters.spice]
    if {![file readable $file]} {
        error "records: no model parameters $file (signoff sim signoff/channel.toml model --corner $corner --out $folder)"
    }
    return $file
}

proc records::read_parameters {file} {
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    if {[string trim [lindex $lines 0]] ne ".model channel channel_model"} {
        error "records: $file does not start with the channel's .model line"
    }
    set parameters [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\+\s*(\w+)=(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "records: unread line in $file: $line"
        }
        dict set parameters $name $value
    }
    foreach name {lsb i_rest i_cal mirror gain tau_front tau_coupling tau_node_a tau_driver dac0 dac63} {
        if {![dict exists $parameters $name]} {
            error "records: $file has no $name"
        }
    }
    return $parameters
}

proc records::write_card {file parameters {name channel}} {
    set out [open $file w]
    puts $out ".model $name channel_model"
    dict for {key value} $parameters {
        puts $out "+ $key=$value"
    }
    close $out
    return $file
}

proc records::checked {} {
    variable osdi
    if {![file readable $osdi]} {
        error "records: no compiled model $osdi (make model)"
    }
    return [file normalize $osdi]
}

# dc deck: ideal levels, the input at its bias, code and cal from sources
proc records::dc_session {dir card vdd} {
    set deck [file join $dir model_dc.sp]
    set out [open $deck w]
    puts $out "model_dc"
    puts $out ".include $card"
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
    spice::open $deck "osdi [checked]"
}

proc records::set_code {session vdd code} {
    for {set bit 0} {$bit < 6} {incr bit} {
        spice::alter $session vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
}

proc records::cmp_high {session vdd code} {
    set_code $session $vdd $code
    spice::op $session
    expr {[spice::value $session v(cmp)] > 0.5 * $vdd}
}

proc records::tot_level {session vdd current} {
    spice::send $session "altermod channel i_din=$current"
    spice::op $session
    expr {[spice::value $session v(tot)] - 0.5 * $vdd}
}

# The search's rule over CMP with CAL high, as the model bench applies it.
proc records::rule {session vdd ofs} {
    spice::alter $session vcal dc=$vdd
    set result [measure::search_rule [list records::cmp_high $session $vdd] $ofs]
    spice::alter $session vcal dc=0
    return $result
}

# DC current into DIN at which TOT rises at a code, CAL low; 0 when TOT is
# already high without current
proc records::threshold {session vdd code lsb mirror} {
    set_code $session $vdd $code
    if {[tot_level $session $vdd 0] > 0} {
        return 0
    }
    set current [measure::root [list records::tot_level $session $vdd] 0 [expr {80 * $lsb / $mirror}] [expr {1e-4 * $lsb}] 80]
    spice::send $session "altermod channel i_din=0"
    return $current
}

# pulse deck: the termination's recorded voltage scaled by v(size), behind the
# 25 ohm of the terminated cable, as the tot bench drives the transistors
proc records::pulse_deck {dir name card vdd termination code extra} {
    variable root
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out $name
    puts $out ".include $card"
    foreach level {benches/include/pmt.sp benches/include/levels.sp} {
        puts $out ".include [file join $root $level]"
    }
    puts $out "Vdd vdd 0 $vdd"
    puts $out "Vsize size 0 1"
    puts $out "Vterm term_unit 0 pwl("
    foreach {time volts} $termination {
        puts $out "+ $time $volts"
    }
    puts $out "+ )"
    puts $out "Bterm term_source 0 V=v(bias)+v(term_unit)*v(size)
Rsource term_source term 25
Rseries_p term inp 1k
Cpad_p inp 0 0.5p
Rseries_n inn bias 1k
Cpad_n inn 0 0.5p
xbias bias input_bias
Vcal cal 0 0"
    for {set bit 0} {$bit < 6} {incr bit} {
        puts $out "Vcode$bit code$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    puts $out "Nchannel inp inn code0 code1 code2 code3 code4 code5 cal tot cmp vdd 0 channel"
    if {$extra ne ""} {
        puts $out [join $extra \n]
    }
    puts $out ".end"
    close $out
    return $deck
}

# Peak DIN current of the model's front end for one photoelectron, the figure
# that the trim bench divides by. A second instance reads DIN through CMP: with
# no DAC, rest or CAL current, unity mirror and a tanh a thousand LSB wide, CMP
# is VDD/2 (1 - tanh(DIN / 1000 LSB)), which is inverted exactly.
proc records::din_peak {dir parameters vdd termination window} {
    set probe [dict merge $parameters [dict create i_rest 0 i_cal 0 mirror 1 tau_node_a 1e-11 \
        i_soft [expr {1e3 * [dict get $parameters lsb]}] dac0 0]]
    set card [write_card [file join $dir din_probe.spice] $probe]
    set deck [pulse_deck $dir din_probe $card $vdd $termination 0 {}]
    set session [spice::open $deck "osdi [checked]"]
    lassign $window from to
    set file [file join $dir din_probe.txt]
    spice::send $session "save v(cmp)"
    spice::send $session "tran 0.05n $to 0 0.1n"
    spice::send $session "wrdata $file v(cmp)"
    spice::close $session
    set data [measure::read_wrdata $file {cmp}]
    set soft [expr {1e3 * [dict get $parameters lsb]}]
    set peak 0
    foreach time [dict get $data time] level [dict get $data cmp] {
        if {$time < $from} continue
        set ratio [expr {2.0 * $level / $vdd - 1.0}]
        if {abs($ratio) >= 1} {
            error "records: the DIN probe's CMP left its linear range at $time"
        }
        set din [expr {-0.5 * $soft * log((1.0 + $ratio) / (1.0 - $ratio))}]
        set peak [expr {max($peak, $din)}]
    }
    if {$peak <= 0} {
        error "records: no DIN current from the model's front end in $from to $to"
    }
    return $peak
}
