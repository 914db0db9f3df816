package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. tcl spice.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

set divider [makeFile {divider
.param rbottom=2k
V1 in 0 1.8
R1 in out 1k
R2 out 0 {rbottom}
.end} divider.sp]

set shorted [makeFile {two sources in parallel
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.end} shorted.sp]

set broken [makeFile {unknown subcircuit
R1 a 0 1k
X1 a 0 nosuch
.end} broken.sp]

test spice-1 {operating point of a divider} -setup {
    set session [spice::open $divider]
} -body {
    spice::op $session
    near [spice::value $session v(out)] 1.2
} -cleanup {
    spice::close $session
} -result 1

test spice-2 {several points in one session} -setup {
    set session [spice::open $divider]
} -body {
    set found {}
    foreach volts {0.9 1.8 0.3} {
        spice::alter $session V1 dc=$volts
        spice::op $session
        lappend found [near [spice::value $session v(out)] [expr {$volts * 2.0 / 3.0}]]
    }
    set found
} -cleanup {
    spice::close $session
} -result {1 1 1}

test spice-3 {alterparam rebuilds the circuit} -setup {
    set session [spice::open $divider]
} -body {
    spice::alterparam $session rbottom 1k
    spice::op $session
    near [spice::value $session v(out)] 0.9
} -cleanup {
    spice::close $session
} -result 1

test spice-4 {an expression of two nodes} -setup {
    set session [spice::open $divider]
} -body {
    spice::op $session
    near [spice::value $session v(in)-v(out)] 0.6
} -cleanup {
    spice::close $session
} -result 1

test spice-5 {a vector that does not exist fails} -setup {
    set session [spice::open $divider]
} -body {
    spice::op $session
    spice::value $session v(nothing)
} -cleanup {
    spice::close $session
} -returnCodes error -match glob -result {*not available*}

test spice-6 {an unknown command fails} -setup {
    set session [spice::open $divider]
} -body {
    spice::send $session bogus
} -cleanup {
    spice::close $session
} -returnCodes error -match glob -result {*no such command*}

test spice-7 {altering a device that does not exist fails} -setup {
    set session [spice::open $divider]
} -body {
    spice::alter $session R9 5k
} -cleanup {
    spice::close $session
} -returnCodes error -match glob -result {*no such device*}

test spice-8 {a missing deck fails} -body {
    spice::open [file join [temporaryDirectory] none.sp]
} -returnCodes error -match glob -result {*no readable deck*}

test spice-9 {a deck with an unknown subcircuit fails} -body {
    spice::open $broken
} -returnCodes error -match glob -result {*unknown subckt*}

test spice-10 {an operating point that cannot be solved fails} -setup {
    set session [spice::open $shorted]
} -body {
    spice::op $session
} -cleanup {
    spice::close $session
} -returnCodes error -match glob -result {spice:*}

test spice-11 {a closed session fails} -body {
    set session [spice::open $divider]
    spice::close $session
    spice::op $session
} -returnCodes error -match glob -result {*no session*}

test spice-12 {print of a sweep is not one value} -setup {
    set session [spice::open $divider]
} -body {
    spice::send $session "dc v1 0 1.8 0.6"
    spice::value $session v(out)
} -cleanup {
    spice::close $session
} -returnCodes error -match glob -result {*no single value*}

removeFile divider.sp
removeFile shorted.sp
removeFile broken.sp
cleanupTests
