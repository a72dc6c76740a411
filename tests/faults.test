# faults.test -- S4.6: the planted patches, each applied to a copy of the
# project, each caught by a value outside its tolerance on the entry it
# touches (not by an error or a crash), and the gate that caught it is
# asserted.  The patches are tests/cases/faults/s46_*.patch; each says in
# its first lines that it is a deliberate test bug.  Each copy runs the
# same session as the tests' pipeline: the 24 flip-flops at tt.  The four
# faults of the specification touch DFFHQNx1_ASAP7_75t_R (a, d) or every
# cell (b, c); (a) is planted again on DFFLQNx1_ASAP7_75t_L and (d) on
# DFFHQNx2_ASAP7_75t_SL.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::faults {
    variable dir [file join $::otis_test::tests cases faults]
    variable work [file join $::env(OTIS_RUN_DIR) faults]
}

# Run the session of the tests' pipeline (the 24 flip-flops) in a
# patched copy; the deck cache is shared, the run folder is the copy's
# own.  Returns the S4.1 verdict dict and the S4.2 verdict and medians.
proc ::faults::run {name} {
    variable dir
    variable work
    set patch [file join $dir $name.patch]
    set root [::otis_test::copy_project $work $patch]
    set script [string map [list @RUN@ [list [file join $root tests run]] @CELLS@ [list $::otis_test::built]] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells @CELLS@
        otis::learn -stacks {1 2 3}
        otis::predict -states all
        set lib [otis::write_lib [file join $::env(OTIS_RUN_DIR) otis_tt.lib]]
        set r [otis::verify -lib $lib]
        puts [list s41 [dict get $r s41] s42 [dict get $r s42 verdict] s42med [dict get $r s42 medians]]
    }]
    return [::otis_test::run_in $root $script]
}

# The points of a verdict that missed: list of {cell key when rel}.
proc ::faults::misses {r} {
    set out {}
    foreach p [dict get $r s41 points] {
        if {![dict get $p ok]} {
            lappend out [list [dict get $p cell] [dict get $p key] [dict get $p when] [dict get $p rel]]
        }
    }
    return $out
}

# Each patch file opens with the words that mark it as a deliberate bug.
test faults-0.1 {each S4.6 patch says in its first line that it is a deliberate test bug} -body {
    set bad {}
    foreach f [glob -directory $::faults::dir s46_*.patch] {
        set ch [open $f]
        set first [gets $ch]
        close $ch
        if {![string match "DELIBERATE TEST BUG*" $first]} {lappend bad [file tail $f]}
    }
    list [llength [glob -directory $::faults::dir s46_*.patch]] $bad
} -result {6 {}}

# The unpatched project passes S4.1 (the contrast to each fault below).
test faults-0.2 {the unpatched project passes S4.1} -body {
    dict get [::otis_test::pipeline] verify s41 verdict
} -result pass

test faults-a {(a) QN and D swapped in one when of DFFHQNx1_R: S4.1 misses on that entry alone, by value} -body {
    set r [::faults::run s46_a_when_swap]
    set hit {}
    set other {}
    foreach m [::faults::misses $r] {
        lassign $m cell key when rel
        if {$cell eq "DFFHQNx1_ASAP7_75t_R" && $when eq "(!CLK * QN * !D)" && abs($rel) > 0.05} {
            lappend hit $key
        } else {
            lappend other $m
        }
    }
    list [dict get $r s41 verdict] $hit $other [dict get $r s41 missing]
} -result {fail {{CLK=0 D=0 QN=1}} {} {DFFHQNx1_ASAP7_75t_R {CLK=0 D=1 QN=0}}}

test faults-a-lqn-l {(a) on DFFLQNx1_L (negative edge, L): S4.1 misses on that entry alone, by value} -body {
    set r [::faults::run s46_a_when_swap_lqn_l]
    set hit {}
    set other {}
    foreach m [::faults::misses $r] {
        lassign $m cell key when rel
        if {$cell eq "DFFLQNx1_ASAP7_75t_L" && $when eq "(CLK * QN * !D)" && $rel > 0.05} {
            lappend hit $key
        } else {
            lappend other $m
        }
    }
    list [dict get $r s41 verdict] $hit $other [dict get $r s41 missing]
} -result {fail {{CLK=1 D=0 QN=1}} {} {DFFLQNx1_ASAP7_75t_L {CLK=1 D=1 QN=0}}}

test faults-b {(b) pW written as nW: S4.1 misses on every entry, by a factor near 1000} -body {
    set r [::faults::run s46_b_pw_as_nw]
    set far 0
    foreach m [::faults::misses $r] {
        if {[lindex $m 3] > 900 && [lindex $m 3] < 1100} {incr far}
    }
    list [dict get $r s41 verdict] [llength [dict get $r s41 points]] $far [dict get $r s42]
} -result {fail 192 192 fail}

test faults-c {(c) stack factor dropped: S4.1 misses by value, every miss too high} -body {
    set r [::faults::run s46_c_no_stack]
    set m [::faults::misses $r]
    puts "misses: [llength $m]"
    set low [lmap x $m {expr {[lindex $x 3] <= 0.05 ? $x : [continue]}}]
    list [dict get $r s41 verdict] [expr {[llength $m] > 0}] $low
} -result {fail 1 {}}

# (d): the misses are all on the cell whose MM24 was made long, on its
# QN=1 states (MM24, QN's pull-down, is off there), and too low.
proc ::faults::d_check {name cell} {
    set r [::faults::run $name]
    set m [::faults::misses $r]
    puts "misses: $m"
    set wrong {}
    foreach x $m {
        lassign $x c key when rel
        if {$c ne $cell || ![string match "*QN=1" $key] || $rel > -0.05} {lappend wrong $x}
    }
    list [dict get $r s41 verdict] [expr {[llength $m] > 0}] $wrong
}
test faults-d {(d) MM24 of DFFHQNx1_R twice as long in what predict reads: S4.1 misses by value on its QN=1 states only, too low} -body {
    ::faults::d_check s46_d_long_mm24 DFFHQNx1_ASAP7_75t_R
} -result {fail 1 {}}
test faults-d-sl {(d) MM24 of DFFHQNx2_SL twice as long in what predict reads: S4.1 misses by value on its QN=1 states only, too low} -body {
    ::faults::d_check s46_d_long_sl DFFHQNx2_ASAP7_75t_SL
} -result {fail 1 {}}

cleanupTests
