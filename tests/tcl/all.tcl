package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join $here .. .. build tcltest]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch {*}$argv
exit [tcltest::runAllTests]
