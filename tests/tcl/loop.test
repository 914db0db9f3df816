package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. tcl bench.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# loop gain of poles p (Hz) and dc gain a0, as {re im} at each frequency
proc poles {a0 ps frequencies} {
    lmap f $frequencies {
        set value [list $a0 0.0]
        foreach p $ps {
            set value [measure::Cdiv $value [list 1.0 [expr {$f / double($p)}]]]
        }
        set value
    }
}

proc decades {from to count} {
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$from * (double($to) / $from) ** ($i / double($count))}]
    }
    return $result
}

# unity gain of a0 / ((1 + jf/p1)(1 + jf/p2)) by bisection in log frequency
proc two_pole_margin {a0 p1 p2} {
    set low 0.0
    set high 12.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set f [expr {10.0 ** $middle}]
        set gain [expr {$a0 / hypot(1.0, $f / $p1) / hypot(1.0, $f / $p2)}]
        if {$gain > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {10.0 ** $low}]
    set pi [expr {acos(-1.0)}]
    list $f [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}]
}

test phase_margin-1 {two poles: unity gain and margin as computed} -body {
    set frequencies [decades 1 1e10 4000]
    set margin [measure::phase_margin $frequencies [poles 1000 {1e3 2e6} $frequencies]]
    lassign [two_pole_margin 1000 1e3 2e6] ugf pm
    list [near [dict get $margin ugf] $ugf 1e-3] [near [dict get $margin pm_deg] $pm 1e-3]
} -result {1 1}

test phase_margin-2 {a second pole nearer unity gain takes margin away} -body {
    set frequencies [decades 1 1e10 4000]
    set wide [dict get [measure::phase_margin $frequencies [poles 1000 {1e3 5e6} $frequencies]] pm_deg]
    set near [dict get [measure::phase_margin $frequencies [poles 1000 {1e3 5e5} $frequencies]] pm_deg]
    list [expr {$wide > 70 && $wide < 85}] [expr {$near > 30 && $near < 50}]
} -result {1 1}

test phase_margin-3 {three poles past -180 degrees give a negative margin} -body {
    set frequencies [decades 1 1e10 4000]
    set margin [measure::phase_margin $frequencies [poles 1000 {1e3 1e5 1e5} $frequencies]]
    expr {[dict get $margin pm_deg] < -10 && [dict get $margin pm_deg] > -90}
} -result 1

test phase_margin-4 {a loop below unity gain everywhere fails} -body {
    set frequencies [decades 1 1e6 60]
    measure::phase_margin $frequencies [poles 0.5 {1e3} $frequencies]
} -returnCodes error -match glob -result {*does not fall through 1*}

test phase_margin-5 {a garbled loop gain fails} -body {
    measure::phase_margin {1 10} {{1 0} {0.1 x}}
} -returnCodes error -match glob -result {*not a number*}

test phase_margin-6 {frequencies that fall fail} -body {
    measure::phase_margin {10 1} {{10 0} {0.1 0}}
} -returnCodes error -match glob -result {*rising*}

test ratio_loop-1 {impedance with the loop open over closed, less one} -body {
    lindex [measure::ratio_loop {{10 0} {0 4}} {{2 0} {0 2}}] 0
} -result {4.0 0.0}

test peak_gain-1 {largest magnitude} -body {
    near [measure::peak_gain {{0.3 0.4} {0 -0.9} {0.1 0}}] 0.9
} -result 1

test read_ac-1 {two complex vectors} -setup {
    set file [makeFile " 1.0 0.5 -0.25 1.0 2.0 0.0
 10.0 0.1 -0.5 10.0 1.5 1.0" ac.txt]
} -body {
    set data [measure::read_ac $file {v(x) v(y)}]
    list [dict get $data frequency] [dict get $data v(x)] [dict get $data v(y)]
} -result {{1.0 10.0} {{0.5 -0.25} {0.1 -0.5}} {{2.0 0.0} {1.5 1.0}}}

test read_ac-2 {a vector short of its imaginary column fails} -setup {
    set file [makeFile " 1.0 0.5 1.0 2.0 0.0" short.txt]
} -body {
    measure::read_ac $file {v(x) v(y)}
} -returnCodes error -match glob -result {*5 columns, not 6*}

test read_ac-3 {scales that differ fail} -setup {
    set file [makeFile " 1.0 0.5 -0.25 2.0 2.0 0.0" scales.txt]
} -body {
    measure::read_ac $file {v(x) v(y)}
} -returnCodes error -match glob -result {*scale columns that differ*}

test read_ac-4 {an empty file fails} -setup {
    set file [makeFile "" empty_ac.txt]
} -body {
    measure::read_ac $file {v(x)}
} -returnCodes error -match glob -result {*no data*}

# Two transconductors in a ring, the break between the second one's output
# (x) and a loaded node (y): the loop gain is G1 Z1 G2 (Zx || Zy), so a
# probe that ignored the load at y would read it too high.
set g1 1e-3
set r1 100e3
set c1 1.6e-12
set g2 0.1e-3
set r2 10e3
set c2 0.16e-12
set ry 20e3
set cy 0.2e-12

proc ring {f} {
    global g1 r1 c1 g2 r2 c2 ry cy
    set w [expr {2.0 * acos(-1.0) * $f}]
    set z1 [measure::Cdiv [list $r1 0] [list 1.0 [expr {$w * $r1 * $c1}]]]
    set zx [measure::Cdiv {1 0} [list [expr {1.0 / $r2 + 1.0 / $ry}] [expr {$w * ($c2 + $cy)}]]]
    measure::Cmul [measure::Cmul [list [expr {$g1 * $g2}] 0] $z1] $zx
}

test tian_loop-1 {a loaded ring in ngspice gives its loop gain exactly} -setup {
    set folder [makeDirectory tian]
    set deck [makeFile "ring of two transconductors
Ry y 0 $ry
Cy y 0 $cy
G1 0 a y 0 $g1
R1 a 0 $r1
C1 a 0 $c1
G2 x 0 a 0 $g2
R2 x 0 $r2
C2 x 0 $c2
Vprobe x y dc 0 ac 0
Iprobe 0 y dc 0 ac 0
.control
set num_threads=1
alter vprobe acmag=1
ac dec 20 1k 10g
wrdata [file join $folder v.txt] v(x) v(y)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 10g
wrdata [file join $folder i.txt] i(vprobe)
.endc
.end
" ring.sp $folder]
    exec ngspice -b $deck 2>@1
} -body {
    set voltages [measure::read_ac [file join $folder v.txt] {v(x) v(y)}]
    set currents [measure::read_ac [file join $folder i.txt] {i(vprobe)}]
    set loop [measure::tian_loop [dict get $voltages v(x)] [dict get $voltages v(y)] [dict get $currents i(vprobe)]]
    set exact 1
    set loaded 0
    foreach f [dict get $voltages frequency] value $loop x [dict get $voltages v(x)] y [dict get $voltages v(y)] {
        lassign [ring $f] re im
        set size [expr {hypot($re, $im)}]
        if {hypot([lindex $value 0] - $re, [lindex $value 1] - $im) > 1e-4 * $size} {
            set exact 0
        }
        lassign [measure::Cdiv $x $y] vre vim
        if {hypot(-$vre - $re, -$vim - $im) > 0.05 * $size} {
            set loaded 1
        }
    }
    set margin [measure::phase_margin [dict get $voltages frequency] $loop]
    list $exact $loaded [expr {[dict get $margin pm_deg] > 30 && [dict get $margin pm_deg] < 80}]
} -cleanup {
    removeDirectory tian
} -result {1 1 1}

test tian_loop-2 {vectors of different lengths fail} -body {
    measure::tian_loop {{1 0} {1 0}} {{1 0}} {{1 0} {1 0}}
} -returnCodes error -match glob -result {*one length*}

set cells {.subckt gm INP OUT VDD VSS
XMa1 BST1 F1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 mult=1 m=1
XMc1 VDD BST1 F1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
XMx F1 F1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
.subckt other A VSS
XMa1 BST1 F1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1
.ends}

test split_gate-1 {the device with that drain and gate takes the new node, in that cell only} -body {
    set text [bench::split_gate $cells gm bst1 f1 f1_loop]
    list [regexp -line {^XMa1 BST1 f1_loop VSS VSS \S+ L=0.5 W=8 nf=1 ad=2.32 mult=1 m=1$} $text] \
        [regexp -line {^XMc1 VDD BST1 F1 VSS } $text] \
        [regexp -line {^XMa1 BST1 F1 VSS VSS } $text]
} -result {1 1 1}

test split_gate-2 {no such device fails} -body {
    bench::split_gate $cells gm bst2 f2 f2_loop
} -returnCodes error -match glob -result {*0 devices in gm*}

test split_gate-3 {a drain and gate that two devices share fail} -body {
    bench::split_gate [string map {{XMx F1 F1} {XMx BST1 F1}} $cells] gm bst1 f1 f1_loop
} -returnCodes error -match glob -result {*2 devices in gm*}

cleanupTests
