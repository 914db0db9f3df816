# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl

source [file join [file dirname [info script]] draw.tcl]

start_cell dac_array

# unit array, 16 rows by 4 columns, top row first, with a ring of dummies around it
# T0..T6 thermometer, B0..B2 binary, D spare dummy
set map {
    {T6 T4 T2 T1}
    {T5 B1 T3 T0}
    {B2 T5 T0 T3}
    {T4 T6 T1 T2}
    {T3 T0 T5 B2}
    {T2 T1 T6 T4}
    {T1 T2 T4 T6}
    {T0 T3 B0 T5}
    {T0 T3 D  T5}
    {T1 T2 T4 T6}
    {T2 T1 T6 T4}
    {T3 T0 T5 B2}
    {T4 T6 T1 T2}
    {B2 T5 T0 T3}
    {T5 B1 T3 T0}
    {T6 T4 T2 T1}
}
set map [lreverse $map]

set pitch_x 17.7
set pitch_y 2.0
set tap_gap 0.6
set columns 6
set rows 18
set track {-0.6 -0.12 0.36 0.84}

# the unit's gate contact stays in li, because the source straps run in metal1
# right beside it; from the generator, the unit's drain contact is centred at
# x = -8.145, its source at +8.145, and its gate strip spans y 0.535 to 0.705
set unit [device_cell 1 16 viagate 0]
set cascode_cell(1) [device_cell 1 0.5]
set cascode_cell(2) [device_cell 2 0.5]
set cascode_cell(4) [device_cell 4 0.5]
set cascode_cell(8) [device_cell 8 0.5]
set switch [device_cell 1 0.15 topc 0 botc 1]

set cells {B0 B1 B2 T0 T1 T2 T3 T4 T5 T6}
set units {B0 1 B1 2 B2 4 T0 8 T1 8 T2 8 T3 8 T4 8 T5 8 T6 8}

# pairs of cascode and switch under the array, one bus each
set pair_x0 27.0
set pair_pitch 4.0
set pair_top -3.9
set landing_y -2.3
for {set k 0} {$k < 10} {incr k} {
    set name [lindex $cells $k]
    set pair_x($name) [expr {$pair_x0 + $k * $pair_pitch}]
    set bus_x($name) [expr {$pair_x($name) - 1.05}]
    set bus_top($name) $landing_y
}

set left -8.3
set right [expr {($columns - 1) * $pitch_x + 8.75}]
set bottom_tap -1.6

# rows from the bottom, with a substrate tap across the middle of the array
proc row_y {r} {
    global pitch_y tap_gap rows
    expr {$r * $pitch_y + ($r >= $rows / 2 ? $tap_gap : 0)}
}
set middle_tap [expr {[row_y [expr {$rows / 2 - 1}]] + $pitch_y / 2 + $tap_gap / 2}]
set top_tap [expr {[row_y [expr {$rows - 1}]] + 1.8}]

# devices and their own metal
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [row_y $r]
        set dummy [expr {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1}]
        set name D
        if {!$dummy} { set name [lindex $map [expr {$r - 1}] [expr {$c - 1}]] }
        if {$name eq "D"} {
            place $unit dummy_${r}_$c $x $y
        } else {
            place $unit unit_[string tolower $name]_${r}_$c $x $y
        }

        # source strap to VSS
        if {$r == 0} {
            rect metal1 [expr {$x + 8.03}] [expr {$bottom_tap - 0.2}] [expr {$x + 8.75}] [expr {$top_tap + 0.2}]
        }

        if {$name eq "D"} {
            # gate to the source strap
            rect locali [expr {$x + 7.9}] [expr {$y + 0.535}] [expr {$x + 8.26}] [expr {$y + 0.705}]
            via [expr {$x + 8.145}] [expr {$y + 0.62}] 0 1
        }
        if {$c == 0 || $c == $columns - 1} {
            # dummy columns: drain strap to VSS
            if {$r == 0} {
                rect metal1 [expr {$x - 8.26}] [expr {$bottom_tap - 0.2}] [expr {$x - 8.03}] [expr {$top_tap + 0.2}]
            }
            continue
        }

        set drain_x [expr {$x - 8.145}]
        if {$name eq "D"} {
            # drain to the source strap through metal2
            set t [lindex $track [expr {$dummy ? 1 : 2}]]
            via $drain_x [expr {$y + $t}] 1 2
            via [expr {$x + 8.39}] [expr {$y + $t}] 1 2
            wire metal2 0.26 $drain_x [expr {$y + $t}] [expr {$x + 8.39}] [expr {$y + $t}]
            continue
        }

        # drain on its own track to the cell's bus
        set t [expr {$y + [lindex $track [expr {$c - 1}]]}]
        rect metal1 [expr {$drain_x - 0.115}] [expr {min($y - 0.655, $t - 0.16)}] [expr {$drain_x + 0.115}] [expr {max($y + 0.345, $t + 0.16)}]
        via $drain_x $t 1 2
        via $bus_x($name) $t 2 3
        wire metal2 0.26 $drain_x $t $bus_x($name) $t
        set bus_top($name) [expr {max($bus_top($name), $t)}]
    }
}

# dummy rows: gate strip over the whole row, tied at every source strap
foreach r [list 0 [expr {$rows - 1}]] {
    set y [row_y $r]
    rect locali -8.0 [expr {$y + 0.535}] [expr {($columns - 1) * $pitch_x + 8.26}] [expr {$y + 0.705}]
    for {set c 1} {$c < $columns - 1} {incr c} {
        via [expr {$c * $pitch_x + 8.145}] [expr {$y + 0.62}] 0 1
    }
}

# VBN: a strap in each dummy gap, gate strips across the active rows
set vbn_left 9.06
set vbn_right [expr {($columns - 2) * $pitch_x + 9.06}]
set vbn_y [expr {[row_y [expr {$rows - 1}]] + 0.84}]
foreach x [list $vbn_left $vbn_right] {
    wire metal1 0.3 $x [expr {$pitch_y - 0.8}] $x $vbn_y
    via $x $vbn_y 1 2
}
wire metal2 0.32 $vbn_left $vbn_y $vbn_right $vbn_y
pin VBN metal2 [expr {($vbn_left + $vbn_right) / 2}] $vbn_y
for {set r 1} {$r < $rows - 1} {incr r} {
    set y [expr {[row_y $r] + 0.62}]
    set row [lindex $map [expr {$r - 1}]]
    set spare [lsearch -exact $row D]
    if {$spare < 0} {
        wire locali 0.17 $vbn_left $y $vbn_right $y
        via $vbn_left $y 0 1
        via $vbn_right $y 0 1
        continue
    }
    set spare_x [expr {($spare + 1) * $pitch_x}]
    if {$spare > 0} {
        wire locali 0.17 $vbn_left $y [expr {$spare_x - $pitch_x + 8.0}] $y
        via $vbn_left $y 0 1
    }
    if {$spare < 3} {
        wire locali 0.17 [expr {$spare_x + $pitch_x - 8.0}] $y $vbn_right $y
        via $vbn_right $y 0 1
    }
}

# substrate taps and VSS bars, top and bottom
foreach y [list $bottom_tap $top_tap] {
    rect psd $left [expr {$y - 0.45}] $right [expr {$y + 0.45}]
    rect locali [expr {$left + 0.1}] [expr {$y - 0.33}] [expr {$right - 0.1}] [expr {$y + 0.33}]
    rect psc [expr {$left + 0.2}] [expr {$y - 0.25}] [expr {$right - 0.2}] [expr {$y - 0.08}]
    rect mcon [expr {$left + 0.2}] [expr {$y + 0.08}] [expr {$right - 0.2}] [expr {$y + 0.25}]
    rect metal1 $left [expr {$y - 0.05}] $right [expr {$y + 0.45}]
}
set y $middle_tap
rect psd $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
rect locali [expr {$left + 0.1}] [expr {$y - 0.085}] [expr {$right - 0.1}] [expr {$y + 0.085}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    rect psc [expr {$x - 7.5}] [expr {$y - 0.085}] [expr {$x + 7.5}] [expr {$y + 0.085}]
    square mcon [expr {$x + 8.39}] $y 0.17
    if {$c == 0 || $c == $columns - 1} { square mcon [expr {$x - 8.145}] $y 0.17 }
}
pin VSS metal1 [expr {($left + $right) / 2}] $bottom_tap

# cascodes and switches, tops aligned
set vbc_y [expr {$pair_top + 0.32}]
set idac_y [expr {$pair_top + 1.0}]
foreach name $cells {
    set x $pair_x($name)
    set w [dict get $units $name]
    place $cascode_cell($w) cascode_[string tolower $name] $x [expr {$pair_top - $w / 2.0 + 0.155}]
    set switch_x [expr {$x + 1.3}]
    place $switch switch_[string tolower $name] $switch_x [expr {$pair_top - 0.655}]

    # bus down to the cascode source
    wire metal3 0.4 $bus_x($name) $landing_y $bus_x($name) $bus_top($name)
    via $bus_x($name) $landing_y 1 3
    rect metal1 [expr {$x - 1.21}] [expr {$pair_top - 0.3}] [expr {$x - 0.28}] $pair_top
    rect metal1 [expr {$x - 1.21}] [expr {$pair_top - 0.3}] [expr {$x - 0.89}] [expr {$landing_y + 0.16}]
    # cell nets labelled for probes
    pin n[string tolower $name] metal3 $bus_x($name) [expr {$landing_y + 0.6}] 0

    # cascode gate to VBC
    rect metal1 [expr {$x - 0.23}] [expr {$pair_top + 0.16}] [expr {$x + 0.23}] [expr {$pair_top + 0.48}]
    via $x $vbc_y 1 2

    # cascode drain to switch source
    rect metal1 [expr {$x + 0.28}] [expr {$pair_top - 0.8}] [expr {$switch_x - 0.105}] [expr {$pair_top - 0.2}]

    # switch drain to IDAC
    rect metal1 [expr {$switch_x + 0.06}] [expr {$pair_top - 1.0}] [expr {$switch_x + 0.38}] [expr {$idac_y + 0.16}]
    via [expr {$switch_x + 0.22}] $idac_y 1 2

    # switch gate pin
    rect metal1 [expr {$switch_x - 0.145}] [expr {$pair_top - 1.6}] [expr {$switch_x + 0.145}] [expr {$pair_top - 1.16}]
    pin $name metal1 $switch_x [expr {$pair_top - 1.4}]
}
set first [lindex $cells 0]
set last [lindex $cells end]
wire metal2 0.32 [expr {$pair_x($first) - 0.23}] $vbc_y [expr {$pair_x($last) + 0.23}] $vbc_y
wire metal2 0.32 [expr {$pair_x($first) + 1.52}] $idac_y [expr {$pair_x($last) + 1.52}] $idac_y
pin VBC metal2 [expr {$pair_x($first) + 2.0}] $vbc_y
pin IDAC metal2 [expr {$pair_x($first) + 3.52}] $idac_y

select top cell
file mkdir build/layout
gds write build/layout/dac_array.gds
quit -noprompt
