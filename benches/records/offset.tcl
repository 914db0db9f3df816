source [file join [file dirname [info script]] .. .. model records records.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set dir [dict get $setup dir]
set half [expr {0.5 * $vdd}]
set header [dict get $setup header]
set parameters [records::read_parameters [records::parameter_file $env(SIGNOFF_CORNER)]]
set card [file join $dir model_parameters.spice]
file copy -force [records::parameter_file $env(SIGNOFF_CORNER)] $card
set lsb [dict get $parameters lsb]
set mirror [dict get $parameters mirror]

# calcmp's filter behind the model's CMP, as in the search_model bench
set filter_resistance 300k
set filter_capacitance 0.8p

# clock, reset and the datasheet's clock for DONE
set period 50e-9
set release 200e-9
set done_clock 122
set stop [expr {$release + 128 * $period + 4 * $period}]

# the search as make logic builds it, in this run's folder
set image [file join $dir search.vvp]
exec iverilog -g2012 -o $image [file join $records::root rtl search.sv] 2>@1
set in [open [file join $records::root spice search.sp]]
set wrapper [read $in]
close $in
if {[string map [list {$ROOT/build/logic/search.vvp} $image] $wrapper] eq $wrapper} {
    error "offset: spice/search.sp names no \$ROOT/build/logic/search.vvp"
}
set out [open [file join $dir search_io.sp] w]
puts -nonewline $out [string map [list {$ROOT/build/logic/search.vvp} $image] $wrapper]
close $out

proc write_deck {file data ofs} {
    global header dir card vdd period release stop filter_resistance filter_capacitance
    set out [open $file w]
    puts $out "search around the channel model, ofs $ofs"
    puts $out ".include $header"
    puts $out ".include [file join $dir search_io.sp]"
    puts $out ".include $bench::cells"
    puts $out ".include $card"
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
Cfilter cmp 0 $filter_capacitance

* search
Xsearch clk rstn cmp ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 code0 code1 code2 code3 code4 code5 pre cal done err vdd 0 search_io

.control
pre_osdi [records::checked]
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

# 1 pe in the model's front end, as the trim bench scales its threshold
set termination [bench::termination $setup {{1 50e-9}} 320e-9]
set din_1pe [records::din_peak $dir $parameters $vdd $termination {190e-9 320e-9}]

# the rule's balance and the threshold at every code, from operating points
set session [records::dc_session $dir $card $vdd]
set balance [dict get [records::rule $session $vdd 0] balance]
set thresholds {}
for {set code 0} {$code < 64} {incr code} {
    lappend thresholds [records::threshold $session $vdd $code $lsb $mirror]
}
spice::close $session

# the search around the model at every ofs
set table [open [file join $dir offset.csv] w]
puts $table "ofs,code,err,done_clock,threshold_pe,high_at_rest,rule_code,rule_err"
set agree 0
set late 0
set high_at_rest 0
for {set ofs 0} {$ofs < 64} {incr ofs} {
    set deck [file join $dir search_$ofs.sp]
    set data [file join $dir search_$ofs.txt]
    set log [file join $dir search_$ofs.log]
    file delete $data
    write_deck $deck $data $ofs
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "offset: ngspice failed at ofs $ofs: $message"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line -nocase {^.*(error|time reversal|aborted|timestep too small|no such vector).*$} $text line]} {
        error "offset: ofs $ofs: $line"
    }
    lassign [outcome [measure::read_wrdata $data]] clock code err
    set rule_code [expr {max($balance - $ofs, 0)}]
    set rule_err [expr {$balance < $ofs || $balance == 63}]
    if {$code == $rule_code && $err == $rule_err} {
        incr agree
    }
    if {$clock eq "none" || $clock > $done_clock} {
        incr late
    }
    set pe [expr {[lindex $thresholds $code] / $din_1pe}]
    set high [expr {[lindex $thresholds $code] == 0}]
    incr high_at_rest $high
    puts $table [join [list $ofs $code $err $clock [format %.4f $pe] $high $rule_code $rule_err] ,]
    puts "ofs $ofs: code $code, err $err, done at clock $clock, threshold [format %.4f $pe] pe, TOT high at rest $high"
}
close $table

bench::report balance $balance
bench::report din_1pe_ua [expr {$din_1pe * 1e6}]
bench::report rule_agreement $agree
bench::report late_searches $late
bench::report high_at_rest $high_at_rest
bench::report threshold_ofs25_pe [expr {[lindex $thresholds [expr {max($balance - 25, 0)}]] / $din_1pe}]
