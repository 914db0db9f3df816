# drawing helpers for the Magic layout scripts, all in um

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# horizontal or vertical wire from (x1,y1) to (x2,y2)
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stacks between li (0), metal1 (1), metal2 (2) and metal3 (3)
proc via {x y from to} {
    if {$from <= 0 && $to >= 1} {
        square mcon $x $y 0.17
        square metal1 $x $y 0.29
    }
    if {$from <= 1 && $to >= 2} {
        square metal1 $x $y 0.32
        square metal2 $x $y 0.32
        square via1 $x $y 0.26
    }
    if {$from <= 2 && $to >= 3} {
        square metal2 $x $y 0.38
        square metal3 $x $y 0.40
        square via2 $x $y 0.28
    }
}

proc pin {name layer x y {port 1}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make }
}

# the top cell, and a scratch cell that receives the generated devices
proc start_cell {name} {
    global top_cell
    set top_cell $name
    load $name -force
    load scratch -force
    load $name
}

# one generated device per size, placed by its origin; the key "device" picks
# the kit's device (nfet_01v8 unless given), the others go to the generator
proc device_cell {w l args} {
    global top_cell generated
    set wanted [list $w $l {*}$args]
    if {[info exists generated($wanted)]} { return $generated($wanted) }
    set device nfet_01v8
    if {[dict exists $args device]} {
        set device [dict get $args device]
        dict unset args device
    }
    set p [sky130::sky130_fd_pr__${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p botc 0
    foreach {key value} $args { dict set p $key $value }
    set before [cellname list allcells]
    load scratch
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device scratch_[llength $before] {*}$p
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && $cell ne "scratch"} { set made $cell }
    }
    load $top_cell
    set generated($wanted) $made
    return $made
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}
