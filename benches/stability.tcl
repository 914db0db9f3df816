source [file join [file dirname [info script]] .. tcl bench.tcl]

set setup [bench::environment]
set vdd [dict get $setup vdd]
set dir [dict get $setup dir]

# each booster of gm takes its input through a probe of its own
set in [open [dict get $setup netlist]]
set text [read $in]
close $in
set text [bench::split_gate $text gm bst1 f1 f1_loop]
set text [bench::split_gate $text gm bst2 f2 f2_loop]
set netlist [file join $dir stability_netlist.spice]
set out [open $netlist w]
puts $out $text
close $out

# Tian probes across the reference sense line, the constant-gm gate line and
# the boosters' inputs. The servo closes inside mirror, so its loop gain comes
# from the impedance at the integrator node with the loop closed and with
# MOUT held by 1 F: T = Z_open/Z_closed - 1.
set probes {
    ref {xdut.xdac.xref.vr xdut.xdac.xref.vs}
    cgm {xdut.xdac.xref.d2 xdut.xdac.xref.d2s}
    booster1 {xdut.xgm.f1 xdut.xgm.f1_loop}
    booster2 {xdut.xgm.f2 xdut.xgm.f2_loop}
}
set extra {}
dict for {name nodes} $probes {
    lassign $nodes x y
    lappend extra "Vprobe_$name $x $y dc 0 ac 0" "Iprobe_$name 0 $y dc 0 ac 0"
}
lappend extra "Iservo 0 xdut.xmirror.vtrim dc 0 ac 0" "Chold xdut.mout 0 1e-18"
set deck [bench::core_deck [dict replace $setup netlist $netlist] [dict get $setup header] stability {} cable $extra]

# Where Newton fails (ss_cold) the operating point comes from a transient,
# which must run long enough for the slow normal-mode servo to settle.
set session [spice::open $deck "optran 1 1 1 2u 3m 0"]
spice::send $session "alter @r.xdut.xdac.xref.xrs.rbody\[resistance\] = 1e12"
spice::send $session "alter @r.xdut.xdac.xref.xrgs.rbody\[resistance\] = 1e12"
spice::send $session "alter @vpre\[pwl\] = \[ 0 0 1 0 \]"
bench::set_code $session 18 $vdd

proc analysis {session sweep name vectors} {
    spice::send $session "ac $sweep"
    set file [file join $::env(SIGNOFF_DIR) $name.txt]
    spice::send $session "wrdata $file [join $vectors]"
    measure::read_ac $file $vectors
}

proc tian {session name x y} {
    spice::alter $session vprobe_$name acmag=1
    set voltages [analysis $session "dec 40 1 10g" ${name}_v [list v($x) v($y)]]
    spice::alter $session vprobe_$name acmag=0
    spice::alter $session iprobe_$name acmag=1
    set currents [analysis $session "dec 40 1 10g" ${name}_i [list i(vprobe_$name)]]
    spice::alter $session iprobe_$name acmag=0
    if {[dict get $voltages frequency] ne [dict get $currents frequency]} {
        error "stability: the two injections of $name have different frequencies"
    }
    dict create frequency [dict get $voltages frequency] \
        loop [measure::tian_loop [dict get $voltages v($x)] [dict get $voltages v($y)] [dict get $currents i(vprobe_$name)]]
}

proc servo {session name} {
    set node v(xdut.xmirror.vtrim)
    spice::alter $session iservo acmag=1
    set closed [analysis $session "dec 20 10 100meg" ${name}_closed [list $node]]
    spice::alter $session chold 1
    set open [analysis $session "dec 20 10 100meg" ${name}_open [list $node]]
    spice::alter $session chold 1e-18
    spice::alter $session iservo acmag=0
    dict create frequency [dict get $closed frequency] \
        loop [measure::ratio_loop [dict get $open $node] [dict get $closed $node]]
}

set margins {}
foreach name {ref booster1 booster2} {
    set loop [tian $session $name {*}[dict get $probes $name]]
    set margin [measure::phase_margin [dict get $loop frequency] [dict get $loop loop]]
    bench::report ${name}_pm_deg [dict get $margin pm_deg]
    bench::report ${name}_ugf_mhz [expr {1e-6 * [dict get $margin ugf]}]
    lappend margins [dict get $margin pm_deg]
}

# the constant-gm cell is positive feedback, stable while its gain stays under 1
set loop [tian $session cgm {*}[dict get $probes cgm]]
bench::report cgm_gain_max [measure::peak_gain [dict get $loop loop]]

# mout servo, normal mode and preset held
foreach name {servo servo_pre} pre [list 0 $vdd] {
    spice::send $session "alter @vpre\[pwl\] = \[ 0 $pre 1 $pre \]"
    set loop [servo $session $name]
    set margin [measure::phase_margin [dict get $loop frequency] [dict get $loop loop]]
    bench::report ${name}_pm_deg [dict get $margin pm_deg]
    bench::report ${name}_ugf_khz [expr {1e-3 * [dict get $margin ugf]}]
    lappend margins [dict get $margin pm_deg]
}
spice::close $session

bench::report phase_margin_min_deg [tcl::mathfunc::min {*}$margins]
