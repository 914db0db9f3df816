package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "search_model: $name is not set; run the bench through signoff"
    }
}
set header $env(SIGNOFF_HEADER)
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {0.5 * $vdd}]

set osdi [file join $root build model channel.osdi]
if {![file readable $osdi]} {
    error "search_model: no compiled model $osdi (make model)"
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# channel model settings
# The model's CMP is node A's sign with no filter, so calcmp's 300 kohm and
# 0.8 pF follow it here and a decision reads node A about 0.2 us late, as in
# the channel. A 0.3 us node A alone misrounds a correct search, because its
# crossing time grows with the ratio of the last step to what is left of it.
set lsb 280e-9
set tau_node_a 40e-9
set filter_resistance 300k
set filter_capacitance 0.8p

# clock, reset and the datasheet's clock for DONE
set period 50e-9
set release 200e-9
set done_clock 122
set stop [expr {$release + 128 * $period + 4 * $period}]

# balance in codes and OFS
set cases {
    {0.3 0} {0.49 0} {0.51 0} {10.51 5}
    {20.49 21} {20.51 21} {20.49 25} {31.49 25}
    {31.51 25} {41.49 40} {41.51 40} {47.49 63}
    {52.49 0} {62.49 25} {62.51 25} {62.7 63}
}

# The wrapper names the image that make logic builds. The bench compiles its
# own from rtl/search.sv, so that a patched copy runs what it patched.
set image [file join $work search.vvp]
exec iverilog -g2012 -o $image [file join $root rtl search.sv] 2>@1
set in [open [file join $root spice search.sp]]
set wrapper [read $in]
close $in
if {[string map [list {$ROOT/build/logic/search.vvp} $image] $wrapper] eq $wrapper} {
    error "search_model: spice/search.sp names no \$ROOT/build/logic/search.vvp"
}
set wrapper [string map [list {$ROOT/build/logic/search.vvp} $image] $wrapper]
set out [open [file join $work search_io.sp] w]
puts -nonewline $out $wrapper
close $out

proc write_deck {file data balance ofs} {
    global header cells work osdi vdd half lsb tau_node_a filter_resistance filter_capacitance
    global period release stop
    set out [open $file w]
    puts $out "search around the channel model, balance $balance, ofs $ofs"
    puts $out ".include $header"
    puts $out ".include [file join $work search_io.sp]"
    puts $out ".include $cells"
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
Rfilter trip cmp $filter_resistance
Cfilter cmp 0 $filter_capacitance"
    set parameters [list lsb=$lsb i_rest=[expr {$balance * $lsb}] i_cal=[expr {0.5 * $lsb}] \
        tau_node_a=$tau_node_a vth=$half]
    for {set code 0} {$code < 64} {incr code} {
        lappend parameters dac$code=[expr {$code * $lsb}]
    }
    puts $out ".model channel channel_model"
    foreach parameter $parameters {
        puts $out "+ $parameter"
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

# clock edge of DONE's rise, counted from the first edge after RSTN, then
# code and ERR at the end of the run
proc outcome {data} {
    global half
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

set failures 0
set checks 0
proc check {ok what} {
    global failures checks
    incr checks
    if {!$ok} {
        incr failures
        puts stderr "fail: $what"
    }
}

foreach case $cases {
    lassign $case balance ofs
    set name [string map {. p} "search_${balance}_$ofs"]
    set deck [file join $work $name.sp]
    set data [file join $work $name.txt]
    file delete $data
    write_deck $deck $data $balance $ofs
    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "search_model: ngspice failed on $name: $message"
    }

    # ngspice goes on after most errors, and Icarus reports a time reversal only in the log
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line -nocase {^.*(error|time reversal|aborted|timestep too small|no such vector).*$} $text line]} {
        error "search_model: $name: $line"
    }
    lassign [outcome [measure::read_wrdata $data]] clock code err

    set rounded [expr {min(63, int(floor($balance + 0.5)))}]
    set wanted_code [expr {max(0, $rounded - $ofs)}]
    set wanted_err [expr {$rounded < $ofs || $rounded == 63}]
    set label "balance $balance ofs $ofs"
    check [expr {$clock ne "none" && $clock <= $done_clock}] "$label: done at clock $clock"
    check [expr {$code == $wanted_code}] "$label: code $code, expected $wanted_code"
    check [expr {$err == $wanted_err}] "$label: err $err, expected $wanted_err"
    puts "$label: done at clock $clock, code $code, err $err"
}

puts "failures = $failures"
puts "checks = $checks"
