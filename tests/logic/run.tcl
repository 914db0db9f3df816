set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# sign-off figures by default, or both icarus benches as a unit test
set mode [lindex $argv 0]
if {$mode ni {"" unit}} {
    puts stderr "usage: tclsh tests/logic/run.tcl ?unit?"
    exit 2
}

proc simulate {root work bench} {
    set image [file join $work $bench.vvp]
    exec iverilog -g2012 -Wall -o $image -s $bench \
        [file join $root rtl search.sv] [file join $root tests logic $bench.sv] 2>@1
    return [exec vvp -n $image 2>@1]
}

if {$mode eq "unit"} {
    set wanted {
        search_tb {failures checks}
        search_reset_tb {unknown_after_reset}
    }
} else {
    set wanted {
        search_reset_tb {unknown_after_reset}
    }
}

set status 0
set figures {}
dict for {bench names} $wanted {
    if {[catch {simulate $root $work $bench} output]} {
        puts stderr "$bench: $output"
        set status 1
        continue
    }
    foreach line [split $output \n] {
        if {[string match fail:* $line] || [string match "unknown output*" $line] || [string match "done never*" $line]} {
            puts stderr "$bench: $line"
        }
    }
    foreach name $names {
        if {[regexp -line "^$name = (\\d+)\$" $output -> value]} {
            puts "$name = $value"
            dict set figures $name $value
        } else {
            puts stderr "$bench printed no $name"
            set status 1
        }
    }
}

if {$mode eq "unit"} {
    if {$status == 0 && ([dict get $figures failures] > 0 || [dict get $figures checks] == 0
            || [dict get $figures unknown_after_reset] > 0)} {
        set status 1
    }
    exit $status
}

# search around the channel model
if {[catch {exec tclsh [file join $root benches search_model.tcl] 2>@stderr} output]} {
    puts stderr "search_model: $output"
    exit 1
}
puts $output
exit $status
