# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/disc.tcl

source [file join [file dirname [info script]] draw.tcl]

start_cell disc

# base sink MS1: total width, drawn as two halves of seven fingers
set ms1_width 91.5

# DIN sink MS0: 120 um in 20 fingers of 6 um
set ms0_fingers 20

# Extraction gives one device a finger, and the kit's model gives a device of
# several narrow fingers the current of single fingers about 6 um wide. The
# sinks on IBIAS therefore have fingers of 5.3 to 8 um, so that their currents
# against MB0 stay near the schematic's: 20 of 6 um carry within 0.5% of
# W 120 nf 24 (24 of 5 um carry 2.3% less). MB0 has three fingers of 5.34, 5.33
# and 5.33 um, as the generator keeps widths on a 10 nm grid.

# strips of a finger row: source and drain alternate
proc alternate {first second fingers} {
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} { lappend strips [expr {$i % 2 ? $second : $first}] }
    return [list $strips]
}

# Every device stands with its fingers vertical. NMOS devices are in the lower
# row with their gate contacts on top, PMOS devices in the upper row with their
# gate contacts below, so all gates meet in the middle channel. Sources and
# drains leave the NMOS row downwards into the lower channel and the PMOS row
# upwards into the upper channel. Each net has one metal2 track in each channel
# it needs, metal1 stubs drop from the terminals to the tracks, and a metal3
# line joins the tracks of a net across the channels.

# name, device, total width, length, fingers, gate, strips from left to right,
# and for a PMOS in a well of its own the net of that well
set nmos {
    MB0A  nfet_01v8     10.66 4   2  IBIAS {VSS IBIAS VSS}
    MB0B  nfet_01v8     5.34 4    1  IBIAS {VSS IBIAS}
    MB2   nfet_01v8     8    4    1  IBIAS {VSS PB}
    MR1   nfet_01v8     2    8    1  IBIAS {VSS VCL}
    MC2   nfet_01v8     16   1    4  VBX   {VSS VBX VSS VBX VSS}
    MC1   nfet_01v8     4    0.5  1  VBC   {VBX VBC}
    DS0   nfet_01v8     7    4    1  VSS   {VSS VSS}
    MS1A  nfet_01v8     MS1  4    7  IBIAS [alternate VSS IDAC 7]
    MS0   nfet_01v8     120  4    $ms0_fingers IBIAS [alternate VSS DIN $ms0_fingers]
    MS1B  nfet_01v8     MS1  4    7  IBIAS [alternate IDAC VSS 7]
    DS1   nfet_01v8     7    4    1  VSS   {VSS VSS}
    MC0   nfet_01v8     4    0.5  1  VBC   {IDAC A}
    MD0   nfet_01v8_lvt 2    0.15 1  A     {DT DA}
    MD1   nfet_01v8_lvt 2    0.15 1  VTGT  {DT DV}
    MDN0  nfet_01v8     0.5  0.15 1  DN    {VSS DN}
    MDN1  nfet_01v8     1    0.15 1  DN    {VSS S2}
    MD8   nfet_01v8     0.84 0.15 1  S2    {VSS TRIP}
    MD15  nfet_01v8     0.42 0.15 1  CAL   {VSS CALB}
    MD17  nfet_01v8     2    0.15 1  CALB  {VSS S4X}
    MD11  nfet_01v8     2    0.15 1  TRIP  {S4X S4}
    MD13  nfet_01v8     4    0.15 1  S4    {VSS TOT}
    MDTA  nfet_01v8     21.32 4   4  IBIAS {VSS DT VSS DT VSS}
    MDTB  nfet_01v8     10.68 4   2  IBIAS {VSS DT VSS}
}
set nmos [subst $nmos]
set pmos {
    MR0   pfet_01v8_lvt 1    0.5  1  VCL   {VTGT VCL} VTGT
    MR2   pfet_01v8_lvt 4    0.5  1  VCL   {A VSS} A
    PM    pfet_01v8     70   1.25 10 DIN   {VDD VDD DIN VDD A VDD A VDD DIN VDD VDD}
    MD2   pfet_01v8     1    0.15 1  DA    {VDD DA}
    MD4   pfet_01v8     2    0.15 1  DA    {VDD S2}
    MD3   pfet_01v8     1    0.15 1  DV    {VDD DV}
    MD5   pfet_01v8     1    0.15 1  DV    {VDD DN}
    MD6   pfet_01v8     3    0.15 1  S2    {VDD TRIP}
    MD14  pfet_01v8     0.42 0.15 1  CAL   {VDD CALB}
    MD16  pfet_01v8     0.42 0.15 1  CALB  {VDD S4}
    MD10  pfet_01v8     2    0.15 1  TRIP  {VDD S4}
    MD12A pfet_01v8     4    0.15 1  S4    {VDD TOT}
    MD12B pfet_01v8     4    0.15 1  S4    {VDD TOT}
    MB1   pfet_01v8     8    2    2  PB    {VDD PB VDD}
    MC3   pfet_01v8     8    2    2  PB    {VDD VBC VDD}
}

# PM is PM0 and PM1 interleaved on one diffusion: the drain strips read
# DIN A A DIN, so both have their centroid at the middle, and the two end
# fingers are dummies with their gates on VDD
set dummy_fingers(PM) {0 9}
set dummy_fingers(DS0) {0}
set dummy_fingers(DS1) {0}

# Node A and the driver's nets leave their drains in metal3 for the middle
# channel, where their gates are, so that none of them crosses a row.
set inner_nets {A DA DV S2 DN TRIP S4 TOT CALB}

set track_pitch 0.6
set track_width 0.2
set stub_width 0.23
set unit 0.005

# extents of a generated device in um: diffusion and metal1
proc extents {cell} {
    global unit top_cell
    load $cell
    set result {}
    foreach layer {ndiff pdiff metal1} {
        select top cell
        select area $layer
        lassign [select bbox] x1 y1 x2 y2
        if {$x2 - $x1 > 1} {
            set key [expr {$layer eq "metal1" ? "metal1" : "diff"}]
            dict set result $key [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set result cell [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    select clear
    load $top_cell
    return $result
}

# terminals {net x y} by channel: B lower, M middle, T upper, D metal3 drops
array set terminals {}
proc connect {channel net x y} {
    global terminals
    lappend terminals($channel) [list $net $x $y]
}

# rows: place the devices left to right; a row is NMOS (gates up) or PMOS
proc draw_row {row specs y_edge x_start gap} {
    global ms1_width dummy_fingers devices inner_nets
    set x $x_start
    foreach spec [split [string trim $specs] \n] {
        lassign [string trim $spec] name device width length fingers gate strips well
        if {$width eq "MS1"} { set width [expr {$ms1_width / 2.0}] }
        set finger_width [expr {$width / double($fingers)}]
        if {$row eq "n"} {
            set cell [device_cell $finger_width $length device $device nf $fingers topc 1 botc 0]
        } else {
            set cell [device_cell $finger_width $length device $device nf $fingers topc 0 botc 1]
        }
        set geometry [extents $cell]
        lassign [dict get $geometry cell] cx1 cy1 cx2 cy2
        lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
        lassign [dict get $geometry metal1] mx1 my1 mx2 my2

        # room for the well tap of an own well on the left
        if {$well ne ""} { set x [expr {$x + 1.2}] }
        set origin_x [expr {$x - $cx1}]
        set origin_y [expr {$row eq "n" ? $y_edge - $my2 : $y_edge - $my1}]
        place $cell [string tolower $name] $origin_x $origin_y

        set diff_left [expr {$origin_x + $dx1}]
        set diff_right [expr {$origin_x + $dx2}]
        set diff_bottom [expr {$origin_y + $dy1}]
        set diff_top [expr {$origin_y + $dy2}]
        set pitch [expr {($dx2 - $dx1 - 0.29) / $fingers}]
        set strip_x {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend strip_x [expr {$diff_left + 0.145 + $i * $pitch}]
        }
        set finger_x {}
        for {set i 0} {$i < $fingers} {incr i} {
            lappend finger_x [expr {$diff_left + 0.145 + ($i + 0.5) * $pitch}]
        }

        # gate pads: outer edge at y_edge, 0.23 deep; strips end at the diffusion
        if {$row eq "n"} {
            set pad_outer $y_edge
            set pad_inner [expr {$y_edge - 0.23}]
            set strip_end $diff_bottom
            set strip_near $diff_top
            set channel B
        } else {
            set pad_outer $y_edge
            set pad_inner [expr {$y_edge + 0.23}]
            set strip_end $diff_top
            set strip_near $diff_bottom
            set channel T
        }

        # dummy fingers: gate to the outer strip in local interconnect
        set dummies {}
        if {[info exists dummy_fingers($name)]} { set dummies $dummy_fingers($name) }
        foreach i $dummies {
            set outer [expr {$i == 0 ? 0 : $fingers}]
            set sx [lindex $strip_x $outer]
            set fx [lindex $finger_x $i]
            set li_outer [expr {$row eq "n" ? $pad_outer - 0.03 : $pad_outer + 0.03}]
            set li_inner [expr {$row eq "n" ? $strip_near - 0.1 : $strip_near + 0.1}]
            rect locali [expr {$sx < $fx ? $sx - 0.085 : $fx}] $li_inner [expr {$sx < $fx ? $fx : $sx + 0.085}] $li_outer
        }

        # gate bar over the active fingers
        set active {}
        for {set i 0} {$i < $fingers} {incr i} {
            if {[lsearch -exact $dummies $i] < 0} { lappend active $i }
        }
        if {[llength $active] > 0} {
            set first [lindex $finger_x [lindex $active 0]]
            set last [lindex $finger_x [lindex $active end]]
            if {[llength $active] > 1} {
                set half [expr {$length / 2.0 - 0.02}]
                rect metal1 [expr {$first - $half}] $pad_inner [expr {$last + $half}] $pad_outer
            }
            dict set devices $name gate [list $gate $first $last $pad_outer $row]
        }

        # strips: a diode's drain joins its gate bar, the inner nets drop in
        # metal3 to the middle channel, and the rest run to the outer channel
        foreach net $strips sx $strip_x {
            if {$net eq $gate && [llength $active] > 0} {
                rect metal1 [expr {$sx - 0.115}] $strip_near [expr {$sx + 0.115}] $pad_outer
                set fx [lindex $finger_x [lindex $active [expr {$sx < $first ? 0 : "end"}]]]
                if {$sx > $first && $sx < $last} { set fx $sx }
                rect metal1 $sx $pad_inner $fx $pad_outer
            } elseif {[lsearch -exact $inner_nets $net] >= 0} {
                set y [expr {$row eq "n" ? $strip_near - 0.4 : $strip_near + 0.4}]
                connect D $net $sx $y
            } else {
                connect $channel $net $sx $strip_end
            }
        }

        # own well with its tap on the left
        if {$well ne ""} {
            set tap_x [expr {$diff_left - 0.7}]
            rect nsd [expr {$tap_x - 0.17}] $diff_bottom [expr {$tap_x + 0.17}] $diff_top
            rect nsc [expr {$tap_x - 0.085}] [expr {$diff_bottom + 0.1}] [expr {$tap_x + 0.085}] [expr {$diff_top - 0.1}]
            rect locali [expr {$tap_x - 0.085}] $diff_bottom [expr {$tap_x + 0.085}] $diff_top
            rect mcon [expr {$tap_x - 0.085}] [expr {$diff_bottom + 0.1}] [expr {$tap_x + 0.085}] [expr {$diff_top - 0.1}]
            rect metal1 [expr {$tap_x - 0.115}] $diff_bottom [expr {$tap_x + 0.115}] $diff_top
            rect nwell [expr {$tap_x - 0.5}] [expr {$origin_y + $cy1}] [expr {$origin_x + $cx2}] [expr {$origin_y + $cy2}]
            if {$well eq [lindex $strips 0]} {
                # tap to the source beside it, at the far end of both
                set sx [lindex $strip_x 0]
                set y [expr {$row eq "n" ? $diff_bottom : $diff_top - 0.23}]
                rect metal1 [expr {$tap_x - 0.115}] $y [expr {$sx + 0.115}] [expr {$y + 0.23}]
            } else {
                connect $channel $well $tap_x $strip_end
            }
        }
        dict set devices $name strips $strip_x
        dict set devices $name extent [list $diff_left $diff_bottom $diff_right $diff_top [expr {$origin_x + $cx1}] [expr {$origin_x + $cx2}]]
        set x [expr {$origin_x + $cx2 + $gap}]
    }
    return $x
}

set devices {}

# NMOS row, gate pads up to y 0
set n_right [draw_row n $nmos 0 0 0.6]

# middle channel: gates of the NMOS row low, of the PMOS row high
set n_gates {}
set p_gates {}
foreach spec [split [string trim $nmos] \n] { lappend n_gates [lindex $spec 5] }
foreach spec [split [string trim $pmos] \n] { lappend p_gates [lindex $spec 5] }
set middle_nets {}
foreach net [lsort -unique $n_gates] {
    if {$net ni {VSS A} && [lsearch -exact $p_gates $net] < 0} { lappend middle_nets $net }
}
# the driver's nets in an order that keeps successive stages off
# neighbouring tracks, and CAL next to DIN
lappend middle_nets S2 DV S4 DA TRIP TOT CAL CALB
foreach net [lsort -unique $p_gates] {
    if {[lsearch -exact $n_gates $net] < 0 && [lsearch -exact $middle_nets $net] < 0} { lappend middle_nets $net }
}

# node A on the top track, next to the mirror: its two drains and the clamp's
# drop are short, and only MC0's drop and MD0's gate cross the channel
lappend middle_nets A
set middle_first 1.4
set middle_last [expr {$middle_first + ([llength $middle_nets] - 1) * $track_pitch}]
set p_edge [expr {$middle_last + 1.6}]

# PMOS row: the mirror over the cascode MC0, with PM1's right drain strip
# straight above MC0's drain so that node A drops on one line, and the two
# clamp devices in wells of their own to its left
set p_specs [split [string trim $pmos] \n]
set geometry [extents [device_cell 7 1.25 device pfet_01v8 nf 10 topc 0 botc 1]]
lassign [dict get $geometry cell] cx1 cy1 cx2 cy2
lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
set strip_offset [expr {$dx1 - $cx1 + 0.145 + 6 * ($dx2 - $dx1 - 0.29) / 10.0}]
set main_left [expr {[lindex [dict get $devices MC0 strips] 1] - $strip_offset}]
set own_right [draw_row p [join [lrange $p_specs 0 1] \n] $p_edge [expr {$main_left - 11.0}] 1.6]
if {$own_right > $main_left - 1.6} { error "clamp wells reach the main well" }
set p_right [draw_row p [join [lrange $p_specs 2 end] \n] $p_edge $main_left 0.6]

# extents of the rows
set n_left 1e9
set n_bottom 1e9
set p_top -1e9
dict for {name device} $devices {
    lassign [dict get $device extent] x1 y1 x2 y2 c1 c2
    if {$y2 <= 0} {
        set n_left [expr {min($n_left, $c1)}]
        set n_bottom [expr {min($n_bottom, $y1)}]
    } else {
        set p_top [expr {max($p_top, $y2)}]
    }
}

# gate stubs into the middle channel, each moved along its gate bar until it
# clears the stubs already drawn
set gate_stubs {}
dict for {name device} $devices {
    if {![dict exists $device gate]} { continue }
    lassign [dict get $device gate] net first last pad row
    set track [expr {$middle_first + [lsearch -exact $middle_nets $net] * $track_pitch}]
    if {$row eq "n"} {
        set low $pad
        set high [expr {$track + 0.16}]
    } else {
        set low [expr {$track - 0.16}]
        set high $pad
    }
    # a single finger may move its stub up to 0.6 um aside along the pad row
    set found {}
    if {$last == $first} {
        set candidates [lmap k {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} { expr {$first + 0.1 * $k} }]
    } else {
        set steps [expr {max(1, int(($last - $first) / 0.25))}]
        set candidates {}
        for {set k 0} {$k <= $steps} {incr k} { lappend candidates [expr {$first + ($last - $first) * $k / double($steps)}] }
    }
    foreach x $candidates {
        if {$found ne ""} break
        set clear 1
        foreach stub $gate_stubs {
            lassign $stub other_x other_low other_high
            if {abs($other_x - $x) < 0.6 && $other_low < $high + 0.2 && $low < $other_high + 0.2} { set clear 0 }
        }
        if {$clear} { set found $x }
    }
    if {$found eq ""} { error "no room for the gate stub of $name" }
    lappend gate_stubs [list $found $low $high]
    wire metal1 $stub_width $found $pad $found $track
    if {$found != $first && $last == $first} {
        set edge [expr {$row eq "n" ? $pad - 0.23 : $pad + 0.23}]
        rect metal1 $first $edge $found $pad
    }
    connect M $net $found $track
}

# lower channel under the NMOS row, VSS bar at its foot
set lower_nets {}
foreach terminal $terminals(B) { lappend lower_nets [lindex $terminal 0] }
set lower_nets [lsearch -all -inline -not -exact [lsort -unique $lower_nets] VSS]
set lower_nets [concat DIN [lsearch -all -inline -not -exact $lower_nets DIN]]
set lower_first [expr {$n_bottom - 0.6}]
set vss_y [expr {$lower_first - [llength $lower_nets] * $track_pitch - 0.5}]

# upper channel over the PMOS row, VDD bar at its head
set upper_nets {}
foreach terminal $terminals(T) { lappend upper_nets [lindex $terminal 0] }
set upper_nets [lsearch -all -inline -not -exact [lsort -unique $upper_nets] VDD]
set upper_first [expr {$p_top + 0.6}]
set vdd_y [expr {$upper_first + [llength $upper_nets] * $track_pitch + 0.5}]

proc track_y {channel net} {
    global lower_nets upper_nets middle_nets lower_first upper_first middle_first track_pitch vss_y vdd_y
    switch $channel {
        B {
            if {$net eq "VSS"} { return $vss_y }
            set i [lsearch -exact $lower_nets $net]
            return [expr {$lower_first - $i * $track_pitch}]
        }
        T {
            if {$net eq "VDD"} { return $vdd_y }
            set i [lsearch -exact $upper_nets $net]
            return [expr {$upper_first + $i * $track_pitch}]
        }
        M {
            set i [lsearch -exact $middle_nets $net]
            return [expr {$middle_first + $i * $track_pitch}]
        }
    }
}

# strip stubs to their tracks, or straight to the supply bars
array set reach {}
foreach channel {B T} {
    foreach terminal $terminals($channel) {
        lassign $terminal net x y
        set track [track_y $channel $net]
        if {$net eq "VSS" && $channel eq "B" || $net eq "VDD" && $channel eq "T"} {
            wire metal1 $stub_width $x $y $x $track
            continue
        }
        set end [expr {$track + ($channel eq "B" ? -0.16 : 0.16)}]
        wire metal1 $stub_width $x $y $x $end
        via $x $track 1 2
        lappend reach($channel,$net) $x
    }
}
foreach terminal $terminals(M) {
    lassign $terminal net x y
    via $x $y 1 2
    lappend reach(M,$net) $x
}
# metal3 drops to the middle channel; one that would meet another drop moves
# aside along a short metal2 jog inside its row
set count 0
set jogs {}
foreach terminal $terminals(D) {
    lassign $terminal net x y
    set track [track_y M $net]
    set low [expr {min($y, $track)}]
    set high [expr {max($y, $track)}]
    set found {}
    foreach shift {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2} {
        set jx [expr {$x + $shift}]
        set clear 1
        foreach line [array names vertical] {
            lassign $vertical($line) other_x other_low other_high other_net
            if {abs($other_x - $jx) < 0.8 && $other_low < $high + 0.5 && $low < $other_high + 0.5} {
                if {abs($other_x - $jx) > 0.001 || $other_net ne $net} { set clear 0 }
            }
        }
        foreach jog $jogs {
            lassign $jog other_y other_a other_b other_net
            if {$other_net ne $net && abs($other_y - $y) < 0.7 && \
                    min($x, $jx) < $other_b + 0.6 && $other_a < max($x, $jx) + 0.6} { set clear 0 }
        }
        if {$clear} {
            set found $jx
            break
        }
    }
    if {$found eq ""} { error "no room for the metal3 drop of $net at $x" }
    via $x $y 1 2
    if {$found != $x} { wire metal2 0.32 $x $y $found $y }
    via $found $y 2 3
    wire metal3 0.3 $found $y $found $track
    via $found $track 2 3
    lappend reach(M,$net) $found
    lappend jogs [list $y [expr {min($x, $found)}] [expr {max($x, $found)}] $net]
    set vertical(drop[incr count]) [list $found $low $high $net]
}

# metal3 lines join the tracks of a net across the channels
set bars {B,VSS T,VDD}
foreach net [lsort -unique [concat $lower_nets $middle_nets $upper_nets VSS VDD]] {
    set channels {}
    set xs {}
    foreach channel {B M T} {
        if {[info exists reach($channel,$net)]} {
            lappend channels $channel
            set xs [concat $xs $reach($channel,$net)]
        }
    }
    if {$net eq "VSS" && [info exists reach(T,VSS)]} { set channels [concat B $channels] }
    if {[llength $channels] < 2} { continue }
    set ys [lmap channel $channels {track_y $channel $net}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set found {}
    for {set k 0} {$k < 200 && $found eq ""} {incr k} {
        set x [expr {$mean + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
        set clear 1
        foreach line [array names vertical] {
            lassign $vertical($line) other_x other_low other_high
            if {abs($other_x - $x) < 0.8 && $other_low < $high + 0.5 && $low < $other_high + 0.5} { set clear 0 }
        }
        if {$clear} { set found $x }
    }
    set vertical($net) [list $found $low $high]
    wire metal3 0.3 $found $low $found $high
    foreach channel $channels y $ys {
        if {[lsearch -exact $bars $channel,$net] >= 0} {
            via $found $y 1 3
        } else {
            via $found $y 2 3
            lappend reach($channel,$net) $found
        }
    }
}

# tracks over the reach of their terminals
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs $reach($key)
    set y [track_y $channel $net]
    wire metal2 $track_width [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    set first_track($net) [list [tcl::mathfunc::min {*}$xs] $y]
}

# substrate taps: under the VSS bar, and a strip over the NMOS row tied to
# the bar at its left end
set left [expr {$n_left - 1.6}]
set right [expr {max($n_right, $p_right) + 1.6}]
rect psd $left [expr {$vss_y - 0.45}] $right [expr {$vss_y + 0.25}]
rect locali [expr {$left + 0.1}] [expr {$vss_y - 0.33}] [expr {$right - 0.1}] [expr {$vss_y + 0.13}]
rect psc [expr {$left + 0.2}] [expr {$vss_y - 0.25}] [expr {$right - 0.2}] [expr {$vss_y - 0.08}]
rect mcon [expr {$left + 0.2}] [expr {$vss_y - 0.05}] [expr {$right - 0.2}] [expr {$vss_y + 0.12}]
rect metal1 $left [expr {$vss_y - 0.2}] $right [expr {$vss_y + 0.25}]
set strip_y 0.7
rect psd $left [expr {$strip_y - 0.2}] [expr {$n_right + 0.6}] [expr {$strip_y + 0.2}]
rect psc [expr {$left + 0.2}] [expr {$strip_y - 0.085}] [expr {$n_right + 0.4}] [expr {$strip_y + 0.085}]
rect locali [expr {$left + 0.1}] [expr {$strip_y - 0.085}] [expr {$n_right + 0.5}] [expr {$strip_y + 0.085}]
rect mcon [expr {$left + 0.2}] [expr {$strip_y - 0.085}] [expr {$left + 0.37}] [expr {$strip_y + 0.085}]
wire metal1 0.3 [expr {$left + 0.285}] [expr {$strip_y + 0.15}] [expr {$left + 0.285}] $vss_y

# main well: a tap strip under the PMOS row tied to the VDD bar at its right end
set well_left [expr {$main_left - 0.4}]
set well_right [expr {$p_right + 1.4}]
rect nwell $well_left [expr {$p_edge - 1.4}] $well_right [expr {$vdd_y + 0.8}]
set strip_y [expr {$p_edge - 0.8}]
rect nsd [expr {$well_left + 0.4}] [expr {$strip_y - 0.2}] [expr {$well_right - 0.4}] [expr {$strip_y + 0.2}]
rect nsc [expr {$well_left + 0.6}] [expr {$strip_y - 0.085}] [expr {$well_right - 0.6}] [expr {$strip_y + 0.085}]
rect locali [expr {$well_left + 0.5}] [expr {$strip_y - 0.085}] [expr {$well_right - 0.5}] [expr {$strip_y + 0.085}]
set tie_x [expr {$well_right - 0.8}]
rect mcon [expr {$tie_x - 0.085}] [expr {$strip_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$strip_y + 0.085}]
wire metal1 0.3 $tie_x [expr {$strip_y - 0.15}] $tie_x $vdd_y
rect nsd [expr {$well_left + 0.4}] [expr {$vdd_y - 0.25}] [expr {$well_right - 0.4}] [expr {$vdd_y + 0.45}]
rect nsc [expr {$well_left + 0.6}] [expr {$vdd_y + 0.08}] [expr {$well_right - 0.6}] [expr {$vdd_y + 0.25}]
rect locali [expr {$well_left + 0.5}] [expr {$vdd_y - 0.13}] [expr {$well_right - 0.5}] [expr {$vdd_y + 0.33}]
rect mcon [expr {$well_left + 0.6}] [expr {$vdd_y - 0.05}] [expr {$well_right - 0.6}] [expr {$vdd_y + 0.12}]
rect metal1 $well_left [expr {$vdd_y - 0.25}] $well_right [expr {$vdd_y + 0.2}]

# ports
foreach net {DIN IDAC A VTGT CAL TOT TRIP IBIAS} {
    lassign $first_track($net) x y
    pin $net metal2 $x $y
}
pin VSS metal1 [expr {$left + 1.0}] $vss_y
pin VDD metal1 [expr {$well_left + 1.0}] $vdd_y

select top cell
file mkdir build/layout
gds write build/layout/disc.gds
quit -noprompt
