package require Tcl 8.6

namespace eval spice {
    variable timeout_ms 600000
    variable count 0

    # ngspice reports trouble in many forms, and keeps going after most of them
    variable trouble {
        {^\s*error}
        {\merror:}
        {no such command}
        {Warning from checkvalid}
        {not available}
        {no such vector}
        {simulation\(s\) aborted}
        {Timestep too small}
        {singular matrix}
        {could not find}
        {unknown (parameter|subckt|model)}
    }
}

proc spice::open {deck args} {
    variable count
    if {![file readable $deck]} {
        error "spice: no readable deck $deck"
    }
    set channel [::open |[list ngspice -p 2>@1] r+]
    fconfigure $channel -buffering line -blocking 0 -translation lf
    set marker "spice_done_[pid]_[incr count]"
    set session [dict create channel $channel marker $marker lines {} ended 0]
    set ::spice::sessions($channel) $session
    if {[catch {
        send $channel "set num_threads=1"
        send $channel "set noaskquit"
        foreach command $args {
            send $channel $command
        }
        send $channel "source [file normalize $deck]"
    } message]} {
        catch {close $channel}
        error $message
    }
    return $channel
}

proc spice::Collect {channel} {
    variable sessions
    while {[gets $channel line] >= 0} {
        dict lappend sessions($channel) lines $line
    }
    if {[eof $channel]} {
        dict set sessions($channel) ended 1
    }
    set ::spice::wake($channel) 1
}

proc spice::send {channel command} {
    variable sessions
    variable timeout_ms
    variable trouble
    if {![info exists sessions($channel)]} {
        error "spice: no session $channel"
    }
    if {[dict get $sessions($channel) ended]} {
        error "spice: ngspice has exited"
    }
    if {[string match *\n* $command]} {
        error "spice: one command a call, not \"$command\""
    }
    set marker [dict get $sessions($channel) marker]
    dict set sessions($channel) lines {}
    puts $channel $command
    puts $channel "echo $marker"
    flush $channel

    fileevent $channel readable [list ::spice::Collect $channel]
    set timer [after $timeout_ms [list set ::spice::wake($channel) timeout]]
    set output {}
    while 1 {
        vwait ::spice::wake($channel)
        set lines [dict get $sessions($channel) lines]
        set end [lsearch -exact $lines $marker]
        if {$end >= 0} {
            set output [lrange $lines 0 [expr {$end - 1}]]
            break
        }
        if {$::spice::wake($channel) eq "timeout"} {
            fileevent $channel readable {}
            error "spice: no answer to \"$command\" in [expr {$timeout_ms / 1000}] s"
        }
        if {[dict get $sessions($channel) ended]} {
            fileevent $channel readable {}
            after cancel $timer
            error "spice: ngspice exited during \"$command\": [join $lines \n]"
        }
    }
    fileevent $channel readable {}
    after cancel $timer

    # the echo of the prompt is not output
    set kept {}
    foreach line $output {
        if {[regexp {^ngspice \d+ -> } $line]} continue
        if {$line eq $command} continue
        lappend kept $line
    }
    foreach line $kept {
        foreach pattern $trouble {
            if {[regexp -nocase $pattern $line]} {
                error "spice: \"$command\": $line"
            }
        }
    }
    return [join $kept \n]
}

proc spice::value {channel expression} {
    set output [send $channel "print $expression"]
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set found [regexp -all -inline -line "^\\S.* = ($number)\\s*\$" $output]
    if {[llength $found] != 2} {
        error "spice: no single value for $expression in \"$output\""
    }
    return [lindex $found 1]
}

# A failed operating point falls back to a transient one, which can leave a
# latch undecided, so that fallback is an error here unless the caller has no
# latch and checks the point itself.
proc spice::op {channel {transient_ok 0}} {
    set output [send $channel op]
    if {!$transient_ok && [regexp -nocase {transient op} $output]} {
        error "spice: the operating point converged only by transient: $output"
    }
    if {![regexp {Doing analysis} $output]} {
        error "spice: op ran no analysis: $output"
    }
    return $output
}

proc spice::alter {channel device args} {
    send $channel [concat alter $device $args]
}

# reset rebuilds the circuit, which also undoes every earlier alter
proc spice::alterparam {channel name value} {
    send $channel "alterparam $name=$value"
    send $channel reset
}

proc spice::close {channel} {
    variable sessions
    if {![info exists sessions($channel)]} {
        error "spice: no session $channel"
    }
    unset sessions($channel)
    catch {puts $channel quit; flush $channel}
    fconfigure $channel -blocking 1
    catch {chan close $channel write}
    catch {read $channel}
    catch {::close $channel}
    array unset ::spice::wake $channel
    return
}
