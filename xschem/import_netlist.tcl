#!/usr/bin/env tclsh
# Places a hand-written leaf subcircuit as an xschem schematic: one symbol a device,
# a net label on every pin, the device's size reason beside it, one column a group.
# usage: tclsh xschem/import_netlist.tcl cell.spice cell.sch

set kit_symbols [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr]
set xschem_devices /usr/local/share/xschem/xschem_library/devices

set outputs {
    gm {OUT}
    mirror {MOUT DOUT}
    disc {IDAC A TOT TRIP}
    dac_array {IDAC}
    dac_ref {VBN VBC ICGM IBMIR IBGM IBDISC IBCAL}
    calcmp {CMP}
}
set supplies {VDD VSS}

proc pin_offsets {symbol_file} {
    set offsets {}
    set in [open $symbol_file]
    foreach line [split [read $in] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 pin]} {
            lappend offsets $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    close $in
    return $offsets
}

proc read_subcircuit {file} {
    set in [open $file]
    set text [read $in]
    close $in
    set groups {}
    set group {}
    set label ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match .ends* $line]} continue
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set cell $name
            set port_list $ports
            continue
        }
        if {[regexp {^\*\s*(.*)$} $line -> text]} {
            if {[llength $group]} { lappend groups [list $label $group] }
            set label $text
            set group {}
            continue
        }
        set reason ""
        if {[regexp {^(.*?)\s;\s*(.*)$} $line -> line reason]} {}
        lappend group [list [regexp -all -inline {\S+} $line] $reason]
    }
    if {[llength $group]} { lappend groups [list $label $group] }
    return [list $cell $port_list $groups]
}

proc parameters {words} {
    set values {}
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set values [string tolower $key] $value }
    }
    return $values
}

proc mos_attributes {name model values} {
    set w [dict get $values w]
    set l [dict get $values l]
    set nf [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
    set finger [expr {double($w) / $nf}]
    set ad [format %.4g [expr {int(($nf + 1) / 2) * $finger * 0.29}]]
    set as [format %.4g [expr {int(($nf + 2) / 2) * $finger * 0.29}]]
    set pd [format %.4g [expr {2 * int(($nf + 1) / 2) * ($finger + 0.29)}]]
    set ps [format %.4g [expr {2 * int(($nf + 2) / 2) * ($finger + 0.29)}]]
    return "name=$name L=$l W=$w nf=$nf mult=1 ad=$ad pd=$pd as=$as ps=$ps nrd=[format %.4g [expr {0.29 / $w}]] nrs=[format %.4g [expr {0.29 / $w}]] sa=0 sb=0 sd=0 model=$model spiceprefix=X"
}

lassign $argv source target
lassign [read_subcircuit $source] cell ports groups

set out [open $target w]
puts $out "v {xschem version=3.4.7 file_version=1.2}"
puts $out "G {}"
puts $out "K {}"
puts $out "V {}"
puts $out "S {}"
puts $out "E {}"
puts $out "T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}"

# ports
set y 0
foreach port $ports {
    if {$port in $supplies} {
        set symbol iopin.sym
    } elseif {[dict exists $::outputs $cell] && $port in [dict get $::outputs $cell]} {
        set symbol opin.sym
    } else {
        set symbol ipin.sym
    }
    puts $out "C {$symbol} -120 $y 0 0 {name=p[incr pin_count] lab=$port}"
    incr y 40
}

# devices, one column a group
set column 0
set label_count 0
foreach entry $groups {
    lassign $entry label devices
    set x [expr {200 + 700 * $column}]
    set y 0
    if {$label ne ""} { puts $out "T {$label} [expr {$x - 40}] -120 0 0 0.4 0.4 {}" }
    foreach device $devices {
        lassign $device words reason
        set instance [lindex $words 0]
        set values [parameters $words]
        set kind [expr {[string match C* $instance] ? "capa" : [lindex [regexp -inline {fet|res|cap_mim} $words] 0]}]
        switch -- $kind {
            fet {
                set model [string map {sky130_fd_pr__ ""} [lindex $words 5]]
                set symbol sky130_fd_pr/$model.sym
                set offsets [pin_offsets [file join $kit_symbols $model.sym]]
                set nets [lrange $words 1 4]
                set pins {D G S B}
                set attributes [mos_attributes [string range $instance 1 end] $model $values]
            }
            res {
                set symbol sky130_fd_pr/res_high_po.sym
                set offsets [pin_offsets [file join $kit_symbols res_high_po.sym]]
                set nets [lrange $words 1 3]
                set pins {M P B}
                set attributes "name=[string range $instance 1 end] W=[dict get $values w] L=[dict get $values l] model=res_high_po spiceprefix=X mult=1"
            }
            cap_mim {
                set symbol sky130_fd_pr/cap_mim_m3_1.sym
                set offsets [pin_offsets [file join $kit_symbols cap_mim_m3_1.sym]]
                set nets [lrange $words 1 2]
                set pins {c0 c1}
                set attributes "name=[string range $instance 1 end] model=cap_mim_m3_1 W=[dict get $values w] L=[dict get $values l] MF=1 spiceprefix=X"
            }
            capa {
                set symbol capa.sym
                set offsets [pin_offsets [file join $xschem_devices capa.sym]]
                set nets [lrange $words 1 2]
                set pins {p m}
                set attributes "name=$instance m=1 value=[lindex $words 3]"
            }
            default { error "$source: no symbol for $instance" }
        }
        puts $out "C {$symbol} $x $y 0 0 {$attributes}"
        foreach pin $pins net $nets {
            lassign [dict get $offsets $pin] px py
            set flip [expr {$px > 0 ? 1 : 0}]
            puts $out "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=l[incr label_count] sig_type=std_logic lab=$net}"
        }
        if {$reason ne ""} { puts $out "T {$reason} [expr {$x + 90}] [expr {$y - 10}] 0 0 0.2 0.2 {}" }
        incr y 120
    }
    incr column
}
close $out
