package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl search.tcl]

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

search::wrapper $root $work search_model

proc write_deck {file data balance ofs} {
    global header cells work osdi vdd half lsb tau_node_a filter_resistance filter_capacitance
    global period release stop
    set parameters [list lsb=$lsb i_rest=[expr {$balance * $lsb}] i_cal=[expr {0.5 * $lsb}] \
        tau_node_a=$tau_node_a vth=$half]
    for {set code 0} {$code < 64} {incr code} {
        lappend parameters dac$code=[expr {$code * $lsb}]
    }
    set model [list ".model channel channel_model"]
    foreach parameter $parameters {
        lappend model "+ $parameter"
    }
    search::deck $file [dict create \
        title "search around the channel model, balance $balance, ofs $ofs" \
        includes [list $header [file join $work search_io.sp] $cells] \
        vdd $vdd period $period release $release ofs $ofs \
        resistance $filter_resistance capacitance $filter_capacitance \
        model $model osdi $osdi stop $stop data $data]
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
    lassign [search::run $deck $data $log $vdd search_model] clock code err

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
