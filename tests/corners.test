# corners.test -- CI's own checks at a point off tt (issue 24).
#
# Every other test file runs learn, predict and verify at tt (7nm_TT.pm,
# 0.7 V, 25 C), where a learn that ignored the corner's temperature, or
# its card, gave the same numbers.  Here the whole session runs at the
# specification's corner ss (7nm_SS.pm, 0.63 V, 100 C: its card, VDD
# and temperature each differ from tt's) on the eight cells of S1 (the
# kit's DFFASRHQNx1_R in place of ASYNC_DFFHx1: each class but DFFHQ,
# DFFLQ and SDFL, in R, L and SL), and verify judges S4.1 and S2.8
# against its own direct runs at ss, with S4.2 (the kit's SS Liberty),
# S4.9 and S4.4.  The other 91 built cells at ss, and the corner ff, are
# not judged here (UNMET.md, S5.2).
#
# Planted faults (tests/cases/faults/off_tt_*.patch, each applied to a
# copy of the project): learn's decks at 25 C whatever the corner, learn's
# decks with the TT card where the corner names SS, and the direct
# reference at 0.7 V whatever the corner.  None changes a value at tt;
# each must fail S4.1 at ss.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::corners_test {
    variable cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_SL ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R ASYNC_DFFHx1_ASAP7_75t_R}
    variable dir [file join $::env(OTIS_RUN_DIR) corners]
    variable error ""
    variable verify {}
    variable out ""
    file delete -force $dir
    file mkdir $dir
}

# The session at ss, once, before the tests; each test that needs it
# fails (never skips) when it did not run.
if {[catch {
    lassign [::otis_test::capture {
        otis::corner ss -models 7nm_SS.pm -vdd 0.63 -temp 100
        otis::cells $::corners_test::cells
        otis::learn -stacks {1 2 3}
        otis::predict -states all
        otis::write_lib [file join $::corners_test::dir otis_ss.lib]
        otis::verify
    }] ::corners_test::verify ::corners_test::out
    puts $::corners_test::out
} msg]} {
    set ::corners_test::error $msg
}

test corners-ss-0 {the session at ss ran: corner, cells, learn, predict, write_lib, verify} -body {
    set ::corners_test::error
} -result {}

test corners-ss-1 {the point judged is ss and not tt in each of its terms: the corner record, and the text of the decks that learn and verify ran (card 7nm_SS.pm, temp=100, VDD 0.63 V)} -body {
    set c $::otis::corner
    # a deck of learn and a direct deck of verify, rendered as the
    # product renders them at this corner
    set learn [otis::learn::device_deck nmos_rvt 2e-08 1 $otis::learn::nstep]
    set rec [dict get $::otis::cells DFFHQNx1_ASAP7_75t_R]
    set st [lindex [otis::netlist::cell_states [dict get $rec function]] 0]
    set nodes [otis::predict::solve_logic $rec $st]
    set direct [lindex [otis::verify::direct_deck $rec $st $nodes VDD] 0]
    set out [list [dict get $c name] [dict get $c card] [dict get $c vdd] [dict get $c temp]]
    foreach deck [list $learn $direct] {
        lappend out [regexp -line {^\.include ".*/models/ngspice/7nm_SS\.pm"$} $deck] \
            [regexp -line {^\.option temp=100\.0 } $deck] [regexp {(0\.63\M|\m0\.63 )} $deck]
        # and ran: the deck cache has its folder (a direct deck that ran
        # again at a looser reltol has one too, naming the deck run)
        lappend out [file isdirectory [file join [otis::decks::cache_dir] [otis::decks::hash $deck]]]
    }
    set out
} -result {ss 7nm_SS.pm 0.63 100.0 1 1 1 1 1 1 1 1}

test corners-ss-2 {S4.1 at ss: every state of the eight cells (100), the Liberty written at ss against the direct runs at ss, within max(5%, 1 pW) a point} -body {
    set v [dict get $::corners_test::verify s41]
    set w [dict get $v worst]
    set p [lindex [dict get $v points] [dict get $w index]]
    puts [format "corners-ss-2: S4.1 at ss worst %+.2f%% (%s %s)" [expr {100 * [dict get $w value]}] \
        [dict get $p cell] [dict get $p when]]
    list [dict get $v verdict] [llength [dict get $v points]] [dict get $v misses] [dict get $v missing]
} -result {pass 100 0 {}}

test corners-ss-3 {S2.8 at ss: VDD's part and the inputs' part of each state against the direct run's} -body {
    set v [dict get $::corners_test::verify s28]
    list [dict get $v verdict] [dict get $v misses] [dict get $v missing]
} -result {pass 0 {}}

test corners-ss-4 {at ss: S4.2 against the kit's SS Liberty (median per flavour and over all), S4.9 (the split and the slopes) and S4.4 (each cell's function against a transient run)} -body {
    set v $::corners_test::verify
    dict for {fl m} [dict get $v s42 medians] {
        puts [format "corners-ss-4: S4.2 at ss %s median |error| %.1f%%" $fl [expr {100 * $m}]]
    }
    list [dict get $v s42 verdict] [dict get $v s49 verdict] [dict get $v s49_slope verdict] \
        [lsort -unique [dict values [dict get $v s44]]] [dict size [dict get $v s44]]
} -result {pass pass pass pass 8}

test corners-ss-5 {the Liberty written at ss carries ss's header: nom_voltage 0.63, nom_temperature 100, from the kit's SS Liberty} -body {
    set t [::otis_test::slurp [file join $::corners_test::dir otis_ss.lib]]
    list [regexp -line {^\s*nom_voltage : 0\.63;} $t] [regexp -line {^\s*nom_temperature : 100;} $t] \
        [regexp {SEQ_RVT_SS_nldm} $t]
} -result {1 1 1}

# ---- planted faults: each fails S4.1 at ss ----------------------------------
# A copy of the project with the patch, run in a tclsh of its own at ss on
# DFFHQNx1_ASAP7_75t_R (8 states): learn, predict, write_lib, and S4.1 of
# the Liberty against the direct runs (verify's own procedures, without
# its S4.2, S4.9 and S4.4).  The deck cache is this run's (decks are
# named by their text and the content of the files they read).

proc ::corners_test::in_copy {patch} {
    variable dir
    set root [::otis_test::copy_project [file join $dir copies] \
        [file join $::otis_test::tests cases faults $patch]]
    set script [string map [list @RUN@ [list [file join $root tests run]] @CACHE@ [list $::env(OTIS_CACHE)]] {
        set ::env(OTIS_RUN_DIR) @RUN@
        set ::env(OTIS_CACHE) @CACHE@
        package require otis
        set cell DFFHQNx1_ASAP7_75t_R
        set r [catch {
            otis::corner ss -models 7nm_SS.pm -vdd 0.63 -temp 100
            otis::cells [list $cell]
            otis::learn -stacks {1 2 3}
            otis::predict -states all
            set lib [otis::write_lib [file join @RUN@ otis_ss.lib]]
            set direct [dict create]
            dict for {c items} [otis::verify::direct_all VDD] {
                foreach item $items {
                    lassign $item st d
                    dict set direct $c [otis::verify::key $st] [dict get $d power]
                }
            }
            set v [otis::verify::s41 [otis::verify::entries $lib [list $cell]] $direct]
        } msg]
        if {$r} {
            puts [list error $msg]
        } else {
            puts [list verdict [dict get $v verdict] misses [dict get $v misses] \
                points [llength [dict get $v points]] worst [format %+.1f%% [expr {100 * [dict get $v worst value]}]]]
        }
    }]
    return [::otis_test::run_in $root $script]
}

test corners-fault-1 {off_tt_learn_temp25.patch (learn's decks at 25 C whatever the corner): S4.1 at ss fails on DFFHQNx1_R, by values} -body {
    set r [corners_test::in_copy off_tt_learn_temp25.patch]
    puts "corners-fault-1: $r"
    list [dict get $r verdict] [expr {[dict get $r misses] > 0}] [dict get $r points]
} -result {fail 1 8}

test corners-fault-2 {off_tt_learn_tt_card.patch (learn's decks with 7nm_TT.pm where the corner names 7nm_SS.pm): S4.1 at ss fails on DFFHQNx1_R, by values} -body {
    set r [corners_test::in_copy off_tt_learn_tt_card.patch]
    puts "corners-fault-2: $r"
    list [dict get $r verdict] [expr {[dict get $r misses] > 0}] [dict get $r points]
} -result {fail 1 8}

test corners-fault-3 {off_tt_direct_vdd07.patch (the direct reference at 0.7 V whatever the corner): S4.1 at ss fails on DFFHQNx1_R, by values} -body {
    set r [corners_test::in_copy off_tt_direct_vdd07.patch]
    puts "corners-fault-3: $r"
    list [dict get $r verdict] [expr {[dict get $r misses] > 0}] [dict get $r points]
} -result {fail 1 8}

file delete -force [file join $::corners_test::dir copies]
cleanupTests
