package require Tcl 8.6

namespace eval search {}

# The wrapper names the image that make logic builds. A bench compiles its own
# from rtl/search.sv into its run folder, so that a patched copy runs what it
# patched.
proc search::wrapper {root work tag} {
    set image [file join $work search.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl search.sv] 2>@1
    set in [open [file join $root spice search.sp]]
    set text [read $in]
    close $in
    set mapped [string map [list {$ROOT/build/logic/search.vvp} $image] $text]
    if {$mapped eq $text} {
        error "$tag: spice/search.sp names no \$ROOT/build/logic/search.vvp"
    }
    set out [open [file join $work search_io.sp] w]
    puts -nonewline $out $mapped
    close $out
}

# the search around the channel model with calcmp's filter behind its CMP;
# settings holds title, includes, vdd, period, release, ofs, resistance,
# capacitance, model (lines of a .model card, or none), osdi, stop and data
proc search::deck {file settings} {
    dict with settings {}
    set out [open $file w]
    puts $out $title
    foreach include $includes {
        puts $out ".include $include"
    }
    puts $out "
* supply, clock and reset
Vdd vdd 0 $vdd
Vclock clock_s 0 pulse(0 $vdd [expr {0.5 * $period}] 0.2n 0.2n [expr {0.5 * $period - 0.2e-9}] $period)
Rclock clock_s clk 50
Vreset reset_s 0 pwl(0 0 $release 0 [expr {$release + 0.2e-9}] $vdd)
Rreset reset_s rstn 50
"
    puts $out "* offset pins"
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($ofs >> $bit) & 1} {
            puts $out "Rofs$bit vdd ofs$bit 1k"
        } else {
            puts $out "Rofs$bit ofs$bit 0 1k"
        }
    }

    puts $out "
* channel model, input at rest
Vinput input 0 0.5
Nchannel input input code0 code1 code2 code3 code4 code5 cal tot trip vdd 0 channel
Ctot tot 0 50f

* calcmp's filter
Rfilter trip cmp $resistance
Cfilter cmp 0 $capacitance"
    foreach line $model {
        puts $out $line
    }

    puts $out "
* search
Xsearch clk rstn cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 code0 code1 code2 code3 code4 code5 pre cal done err vdd 0 search_io

.control
pre_osdi $osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk rstn done err code0 code1 code2 code3 code4 code5
tran 0.5n $stop 0 0.5n
wrdata $data v(clk) v(rstn) v(done) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end"
    close $out
}

# One deck in ngspice, then the clock edge of DONE's rise counted from the
# first edge after RSTN, and code and ERR at the end of the run. ngspice goes
# on after most errors, and Icarus reports a time reversal only in the log.
proc search::run {deck data log vdd tag} {
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "$tag: ngspice failed on [file tail $deck]: $message"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line -nocase {^.*(error|time reversal|aborted|timestep too small|no such vector).*$} $text line]} {
        error "$tag: [file tail $deck]: $line"
    }
    set data [measure::read_wrdata $data]
    set half [expr {0.5 * $vdd}]
    set times [dict get $data time]
    set reset [measure::first_crossing $times [dict get $data v(rstn)] $half rise]
    if {[catch {measure::first_crossing $times [dict get $data v(done)] $half rise $reset} done]} {
        set clock none
    } else {
        set clock 0
        foreach crossing [measure::Crossings $times [dict get $data v(clk)] $half] {
            lassign $crossing time sense
            if {$sense eq "rise" && $time > $reset && $time <= $done} {
                incr clock
            }
        }
    }
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[lindex [dict get $data v(code$bit)] end] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    set err [expr {[lindex [dict get $data v(err)] end] > $half}]
    return [list $clock $code $err]
}
