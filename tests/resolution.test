# resolution.test -- why OTIS reads currents at 0 V terminals ("OTIS:
# Off-state Table Inference Surrogate", section "How leakage is
# measured"): with this BSIM-CMG card a current read through a node at
# +0.7 V moves in steps of 0.05 to 0.3 pA (about 0.1 pA), while the same
# device's current read at 0 V moves at every step, by less than 0.01
# pA.  The deck is tests/cases/decks/resolution.sp.

source [file join [file dirname [info script]] common.tcl]

proc ::resolution_run {} {
    set f [open [file join $::otis_test::tests cases decks resolution.sp]]
    set tpl [read $f]
    close $f
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    set deck [string map [list @CARD@ [dict get [otis::kit::corner] models] \
        @TEMP@ 25 @OSDI@ [otis::kit::osdi]] $tpl]
    set dir [lindex [otis::decks::run [list $deck]] 0]
    return [dict get [otis::decks::read_wrdata [file join $dir out.txt] 3] rows]
}

test resolution-1 {at +0.7 V the drain current is quantised: few distinct values, steps near 0.1 pA} -body {
    set rows [::resolution_run]
    set ids [lsort -unique -real [lmap r $rows {lindex $r 1}]]
    set steps {}
    for {set i 1} {$i < [llength $ids]} {incr i} {
        lappend steps [expr {[lindex $ids $i] - [lindex $ids $i-1]}]
    }
    set big [lmap s $steps {expr {$s > 0.05e-12 && $s < 0.3e-12 ? 1 : 0}}]
    list [llength $rows] [expr {[llength $ids] <= 5}] [expr {[llength $steps] > 0 && 0 ni $big}]
} -result {21 1 1}

test resolution-2 {at 0 V the source current moves at every 10 uV step, by far less than 0.01 pA} -body {
    set rows [::resolution_run]
    set is [lmap r $rows {lindex $r 2}]
    set bad 0
    for {set i 1} {$i < [llength $is]} {incr i} {
        set d [expr {abs([lindex $is $i] - [lindex $is $i-1])}]
        if {$d == 0 || $d > 0.01e-12} {incr bad}
    }
    list [llength [lsort -unique -real $is]] $bad
} -result {21 0}

cleanupTests
