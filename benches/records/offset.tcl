source [file join [file dirname [info script]] .. .. model records records.tcl]
source [file join $records::root tcl search.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set dir [dict get $setup dir]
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

search::wrapper $records::root $dir offset

proc write_deck {file data ofs} {
    global header dir card vdd period release stop filter_resistance filter_capacitance
    search::deck $file [dict create \
        title "search around the channel model, ofs $ofs" \
        includes [list $header [file join $dir search_io.sp] $bench::cells $card] \
        vdd $vdd period $period release $release ofs $ofs \
        resistance $filter_resistance capacitance $filter_capacitance \
        model {} osdi [records::checked] stop $stop data $data]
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
    lassign [search::run $deck $data $log $vdd offset] clock code err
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
