# faults.test -- S4.6: the planted patches, each applied to a copy of the
# project, each caught by a value outside its tolerance on the entry it
# touches (not by an error or a crash), and the gate that caught it is
# asserted.  The patches are tests/cases/faults/s46_*.patch; each says in
# its first line that it is a deliberate test bug.  Each copy runs the
# session of the tests' pipeline on the same cells (every built cell,
# ::otis_test::built: 24 flip-flops, 18 latches, 30 clock gates, 24 scan
# flops and 3 set/reset flops, 99 cells, 1488 states) at tt: learn,
# predict, write_lib, then the S4.1 judgement of verify (entries read back
# from the written Liberty against the direct value of every state,
# verify::s41) and S4.2's comparison with the shipped values.  The four
# faults of the specification touch DFFHQNx1_ASAP7_75t_R (a, d) or every
# cell (b, c); (a) is planted again on DFFLQNx1_ASAP7_75t_L, on two latches
# (Q and D swapped: DHLx3_ASAP7_75t_SL, DLLx3_ASAP7_75t_L) and on a scan
# flop of each edge (SDFHx1_ASAP7_75t_R, SDFLx1_ASAP7_75t_SL), (d) on
# DFFHQNx2_ASAP7_75t_SL and on the set/reset flop DFFASRHQNx1_ASAP7_75t_R;
# (c) is asserted on the clock gates too.  Learn's stack gate solves its
# stacks with predict's own solver, so (c) is caught there first, by
# value (every stack's current and middle nodes far outside their
# bounds), and predict leaves out every cell (OTIS-144, issue 25); the
# copy then makes what predict would have written with the procs predict
# calls (test code in the copy's session, not a switch of the product),
# so that S4.1 still judges the entries the fault touches.
#
# The direct values are the pipeline's (faults-0.2's session of the
# unpatched project), used by a copy only when every direct deck it would
# run for those values (the deck read at VDD of each state, its text with
# the run folder's path taken out, as the deck cache keys it) is the same
# text as the pipeline's; else the copy runs its own (verify::direct_all).
# What a copy does not run: S4.9's direct runs with the card copies, the
# slope check and S4.4's transient runs, which otis::verify runs after
# S4.1 and S4.2 and which no case here reads.  Measured 2026-12-17 at
# commit 0af3283, the 72 cells, OTIS_JOBS=2, every deck in the cache: the
# session with the rest of verify's steps (S4.9's runs, the slope check,
# S4.4 cell by cell) took 81 s; to S4.1 and S4.2 with its own direct runs
# 35 s, of which verify::direct_all 29 s (hashing the 1320 deck texts,
# sha256 in Tcl, 17.8 s; rendering them 4.8 s); a copy here, with the
# shared values, 9 to 15 s.  This file in full, every deck in the cache:
# 3 min 18 s at OTIS_JOBS=2 (commit bf5891e), 3 min 36 s at OTIS_JOBS=8
# (commit 37eee7e), the eight copies 89 and 88 s of it; with otis::verify
# whole in each copy and its own direct runs (this file at commit
# 2fa8dc4, six patches, before 3b8e6ce kept a failed deck's retry in the
# cache) 11 min 33 s at OTIS_JOBS=2.  With the 99 cells and eleven
# patches (the working tree over commit 9f24414, 2026-12-17, OTIS_JOBS=2):
# 4 min 7 s with every deck in the cache, the eleven copies 165 s of it
# (13 to 18 s each); 12 min 37 s on the run before, whose cache (a copy
# of another run folder's) lacked some of the pipeline's decks.
source [file join [file dirname [info script]] common.tcl]

namespace eval ::faults {
    variable dir [file join $::otis_test::tests cases faults]
    variable work [file join $::env(OTIS_RUN_DIR) faults]
    variable file [file normalize [info script]]
}

# The direct decks read at VDD (the total power S4.1 judges) of every
# state of every chosen cell at the set corner: dict {cell key} -> deck
# text, the run folder's path replaced by @RUN_DIR@ as the deck cache
# does before it hashes.  Runs nothing.  Also defined in each copy's
# session (its body is sent there).
proc ::faults::deck_texts {} {
    set out [dict create]
    set rd [::otis::decks::run_dir]
    dict for {cell rec} $::otis::cells {
        foreach state [::otis::netlist::cell_states [dict get $rec function]] {
            set nodes [::otis::predict::solve_logic $rec $state]
            set deck [lindex [::otis::verify::direct_deck $rec $state $nodes VDD ""] 0]
            dict set out [list $cell [::otis::verify::key $state]] [string map [list $rd @RUN_DIR@] $deck]
        }
    }
    return $out
}

# The keys {cell key} where two deck dicts (as deck_texts) differ: a text
# not the same, or a key in one only.  Empty when they are the same.
proc ::faults::deck_diff {a b} {
    set out {}
    dict for {k t} $a {
        if {![dict exists $b $k] || [dict get $b $k] ne $t} {lappend out $k}
    }
    dict for {k t} $b {
        if {![dict exists $a $k]} {lappend out $k}
    }
    return $out
}

# The reference, made once from the pipeline: a file holding dict
# {direct {cell -> key -> power pW} decks (deck_texts)}.  Returns its path.
proc ::faults::reference {} {
    variable work
    variable reference
    if {[info exists reference]} {return $reference}
    set direct [dict create]
    dict for {cell items} [dict get [::otis_test::pipeline] verify direct] {
        foreach item $items {
            lassign $item state r
            dict set direct $cell [::otis::verify::key $state] [dict get $r power]
        }
    }
    file mkdir $work
    set reference [::otis_test::spit [file join $work reference.tcl] \
        [list direct $direct decks [::faults::deck_texts]]]
    return $reference
}

# Run the session of the tests' pipeline (every built cell) in a patched
# copy, to S4.1 and S4.2; the deck cache is shared, the run folder is the
# copy's own.  Run once a patch in this file (two cases read (c)).
# Returns dict: s41 (the S4.1 verdict dict), s42 and s42med (the S4.2
# verdict and medians), floating (a list {cell key ...} of the states in
# which predict solved at least one floating node), direct_from (shared:
# the pipeline's direct values, the decks being the same; own: the copy's
# runs) and deck_diff (the keys whose decks differ).
proc ::faults::run {name} {
    variable dir
    variable work
    variable done
    if {[info exists done($name)]} {return $done($name)}
    set ref [::faults::reference]
    set patch [file join $dir $name.patch]
    set root [::otis_test::copy_project $work $patch]
    set procs ""
    foreach p {deck_texts deck_diff} {
        append procs [list proc ::faults::$p [info args ::faults::$p] [info body ::faults::$p]] \n
    }
    set script [string map [list @RUN@ [list [file join $root tests run]] @CELLS@ [list $::otis_test::built] \
            @REF@ [list $ref] @PROCS@ $procs] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        namespace eval ::faults {}
        @PROCS@
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells @CELLS@
        set learned [otis::learn -stacks {1 2 3}]
        set gate [dict get $learned stack_verdict]
        set perr ""
        if {[catch {otis::predict -states all} msg popts]} {
            # Learn's stack gate missed on every model and predict left
            # every cell out (OTIS-144).  What predict would have written
            # without its gate, made here by the procs it calls, cell by
            # cell (test code, not a switch of the product), so that S4.1
            # judges the entries the fault touches.
            set perr [dict get $popts -errorcode]
            if {$perr ne {OTIS GATE 144}} {return -options $popts $msg}
            set ::otis::predicted [dict create]
            set ::otis::left_out [dict create]
            ::otis::predict::begin
            set vdd [dict get [::otis::kit::corner] vdd]
            dict for {cell rec} $::otis::cells {
                set c [::otis::predict::compile $rec]
                set recs {}
                foreach st [::otis::netlist::cell_states [dict get $rec function]] {
                    lappend recs [::otis::predict::state_of $c $st $vdd]
                }
                dict set ::otis::predicted $cell [dict create states $recs]
            }
        }
        set lib [otis::write_lib [file join $::env(OTIS_RUN_DIR) otis_tt.lib]]
        set entries [::otis::verify::entries $lib [dict keys $::otis::cells]]
        set f [open @REF@]
        set ref [read $f]
        close $f
        set diff [::faults::deck_diff [dict get $ref decks] [::faults::deck_texts]]
        if {[llength $diff] == 0} {
            set from shared
            set direct [dict get $ref direct]
        } else {
            set from own
            set direct [dict create]
            dict for {cell items} [::otis::verify::direct_all] {
                foreach item $items {
                    lassign $item state r
                    dict set direct $cell [::otis::verify::key $state] [dict get $r power]
                }
            }
        }
        set v41 [::otis::verify::s41 $entries $direct]
        set v42 [::otis::verify::s42 [::otis::verify::kit_pairs $entries [dict get [::otis::kit::corner] name]]]
        set floating {}
        dict for {cell rec} $::otis::predicted {
            foreach st [dict get $rec states] {
                if {[dict size [dict get $st floating]]} {
                    lappend floating $cell [::otis::verify::key [dict get $st pins]]
                }
            }
        }
        puts [list s41 $v41 s42 [dict get $v42 verdict] s42med [dict get $v42 medians] floating $floating \
            direct_from $from deck_diff $diff gate [dict get $gate verdict] gate_misses [dict get $gate misses] \
            gate_worst [dict get $gate worst] predict_error $perr]
    }]
    set t0 [clock milliseconds]
    set out [::otis_test::run_in $root $script]
    puts "faults::run $name: [expr {([clock milliseconds] - $t0) / 1000}] s, direct values: [dict get $out direct_from]"
    set done($name) $out
    return $out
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
} -result {11 {}}

# The unpatched project passes S4.1 (the contrast to each fault below).
test faults-0.2 {the unpatched project passes S4.1} -body {
    dict get [::otis_test::pipeline] verify s41 verdict
} -result pass

# Every S4.6 patch is applied by a case of this file.
test faults-0.3 {every S4.6 patch is applied by a case of this file} -body {
    set text [::otis_test::slurp $::faults::file]
    set unused {}
    foreach f [lsort [glob -directory $::faults::dir s46_*.patch]] {
        set name [file rootname [file tail $f]]
        if {![regexp "(::faults::run|::faults::\\w+_check) $name\\M" $text]} {lappend unused $name}
    }
    set unused
} -result {}

# The comparison by which a copy takes the pipeline's direct values: the
# same decks give no difference; a text changed by one character, a deck
# left out and one added are each found.
test faults-0.4 {the copies' deck comparison: none between the same decks; a changed, a missing and an added deck found} -body {
    set ref [dict get [::otis_test::slurp [::faults::reference]] decks]
    lassign [dict keys $ref] k1 k2
    set garbled [dict replace $ref $k1 "[dict get $ref $k1] "]
    dict unset garbled $k2
    dict set garbled {nocell {A=1}} "* not a deck"
    list [dict size $ref] [::faults::deck_diff $ref [::faults::deck_texts]] \
        [expr {[lsort [::faults::deck_diff $ref $garbled]] eq [lsort [list $k1 $k2 {nocell {A=1}}]]}]
} -result {1488 {} 1}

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

# (a) on a latch: Q and D swapped in the when string of the state
# (D, !Q) of a closed latch, which is then written as the state (!D, Q)
# with the value of (D, !Q).  S4.1 must miss on that entry (cell and
# when) alone, by value; the state (D, !Q) is then missing from the file.
# The two latches and their pairs are chosen where the two values differ
# beyond the S4.1 limit (the patches' headers give the values measured).
# The same check serves the scan flops below (QN and D swapped).
proc ::faults::a_check {name cell when} {
    set r [::faults::run $name]
    set hit {}
    set other {}
    foreach p [dict get $r s41 points] {
        if {[dict get $p ok]} continue
        lassign [lmap k {cell key when rel} {dict get $p $k}] c key w rel
        if {$c eq $cell && $w eq $when && abs($rel) > 0.05} {
            puts [format "%s %s (%s): surrogate %.3f pW, direct %.3f pW, error %+.2f%%, limit %.3f pW" \
                $c $w $key [dict get $p surrogate] [dict get $p direct] [expr {100 * $rel}] [dict get $p limit]]
            lappend hit $key
        } else {
            lappend other [list $c $key $w $rel]
        }
    }
    list [dict get $r s41 verdict] $hit $other [dict get $r s41 missing]
}
test faults-a-latch-dhl-sl {(a) Q and D swapped in one when of DHLx3_SL (transparent high, closed at !CLK): S4.1 misses on that entry alone, by value} -body {
    ::faults::a_check s46_a_latch_dhlx3_sl DHLx3_ASAP7_75t_SL "(!CLK * Q * !D)"
} -result {fail {{CLK=0 D=0 Q=1}} {} {DHLx3_ASAP7_75t_SL {CLK=0 D=1 Q=0}}}
test faults-a-latch-dll-l {(a) Q and D swapped in one when of DLLx3_L (transparent low, closed at CLK): S4.1 misses on that entry alone, by value} -body {
    ::faults::a_check s46_a_latch_dllx3_l DLLx3_ASAP7_75t_L "(CLK * Q * !D)"
} -result {fail {{CLK=1 D=0 Q=1}} {} {DLLx3_ASAP7_75t_L {CLK=1 D=1 Q=0}}}

# (a) on the scan flops: QN and D swapped in the when string of the state
# (D, SE, !SI, !QN), scan selected with SI low, which is then written as
# (!D, SE, !SI, QN) with the value of (D, SE, !SI, !QN); the clock is at
# its level between active edges (low for SDFH, high for SDFL).  The pairs
# were chosen, over the predicted values of the 24 scan flops, where the
# swapped entry lies beyond max(5%, 1 pW) of the direct value of the state
# its when names; the patches' headers give the values measured.
test faults-a-scan-sdfh-r {(a) QN and D swapped in one when of SDFHx1_R (scan selected): S4.1 misses on that entry alone, by value} -body {
    ::faults::a_check s46_a_scan_sdfhx1_r SDFHx1_ASAP7_75t_R "(!CLK * QN * SE * !SI * !D)"
} -result {fail {{CLK=0 D=0 SE=1 SI=0 QN=1}} {} {SDFHx1_ASAP7_75t_R {CLK=0 D=1 SE=1 SI=0 QN=0}}}
test faults-a-scan-sdfl-sl {(a) QN and D swapped in one when of SDFLx1_SL (negative edge, scan selected): S4.1 misses on that entry alone, by value} -body {
    ::faults::a_check s46_a_scan_sdflx1_sl SDFLx1_ASAP7_75t_SL "(CLK * QN * SE * !SI * !D)"
} -result {fail {{CLK=1 D=0 SE=1 SI=0 QN=1}} {} {SDFLx1_ASAP7_75t_SL {CLK=1 D=1 SE=1 SI=0 QN=0}}}

test faults-b {(b) pW written as nW: S4.1 misses on every entry, by a factor near 1000} -body {
    set r [::faults::run s46_b_pw_as_nw]
    set far 0
    foreach m [::faults::misses $r] {
        if {[lindex $m 3] > 900 && [lindex $m 3] < 1100} {incr far}
    }
    list [dict get $r s41 verdict] [llength [dict get $r s41 points]] $far [dict get $r s42]
} -result {fail 1488 1488 fail}

# (c): the patch changes the solution of floating nodes only, so a miss
# must lie on a state in which predict solved at least one floating node
# (the others are as unpatched, and pass in faults-0.2).
test faults-c {(c) stack factor dropped: learn's stack gate misses on every stack by value (its stack solution is predict's) and predict stops (OTIS-144); what predict would write misses S4.1 by value, every miss too high, each on a state with a floating node} -body {
    set r [::faults::run s46_c_no_stack]
    set m [::faults::misses $r]
    puts "misses: [llength $m]; stack gate: [dict get $r gate], [llength [dict get $r gate_misses]] stack(s) missed, current worst [dict get $r gate_worst]"
    set low [lmap x $m {expr {[lindex $x 3] <= 0.05 ? $x : [continue]}}]
    set fl [dict create]
    foreach {cell key} [dict get $r floating] {dict set fl $cell $key 1}
    set untouched [lmap x $m {expr {[dict exists $fl [lindex $x 0] [lindex $x 1]] ? [continue] : $x}}]
    list [dict get $r gate] [llength [dict get $r gate_misses]] [expr {abs([lindex [dict get $r gate_worst] 1]) > 0.5}] \
        [dict get $r predict_error] [dict get $r s41 verdict] [expr {[llength $m] > 0}] $low $untouched
} -result {fail 24 1 {OTIS GATE 144} fail 1 {} {}}

# (c) on the clock gates.  In the state (!CLK * !ENA * !SE * !GCLK) the
# NAND that makes GCLK's inverse has both inputs low (CLK, and the
# latch's node MH), so each of its nmos 2-stacks (MM2 over MM14 and MM13
# over MM12; four such NANDs, eight stacks, in the DC cells) has both
# devices off: with the stack factor dropped its upper device leaks as if
# alone across VDD.  Every one of the 30 clock gates must miss there, by
# value, too high.  Measured 2026-12-17 (this case's session): there
# +9.62% (ICGx5_R) to +44.98% (ICGx2p67DC_SL); 121 of the clock gates'
# 360 entries miss, from +5.03% to +44.98%, the others in states where
# other pairs are off (the ENA/SE NOR's pmos pair MM18/MM26, the latch's
# MM3/MM1 and MM4/MM5); in the all-low state the latch's pmos pair
# MM11/MM10 is off too.  A scratch copy (not kept) whose patch tied only
# the NAND's stack nodes, with predict's memo of solved node sets keyed
# per solve, gave in that state +7.31% (ICGx5_R) to +42.26%
# (ICGx2p67DC_SL): the NAND's stacks alone are caught.
test faults-c-icg {(c) on the clock gates: each of the 30 misses by value, too high, in the state where its NAND's nmos stacks are off} -body {
    set r [::faults::run s46_c_no_stack]
    set icg [lsearch -all -inline $::otis_test::built ICG*]
    set caught {}
    set wrong {}
    foreach p [dict get $r s41 points] {
        if {[dict get $p ok] || ![string match ICG* [dict get $p cell]]} continue
        lassign [lmap k {cell key when rel} {dict get $p $k}] c key w rel
        puts [format "%-24s %-28s surrogate %10.3f pW, direct %10.3f pW, error %+7.2f%%" \
            $c $w [dict get $p surrogate] [dict get $p direct] [expr {100 * $rel}]]
        if {$rel <= 0.05} {lappend wrong [list $c $key $w $rel]}
        if {$key eq "CLK=0 ENA=0 SE=0 GCLK=0"} {lappend caught $c}
    }
    list [llength $icg] [expr {[lsort $caught] eq [lsort $icg]}] $wrong
} -result {30 1 {}}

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

# (d) on the set/reset flop.  MM24 of DFFASRHQNx1_ASAP7_75t_R (nmos, 3
# fins, drain QN, gate SH, source VSS) is QN's pull-down; SH, the slave's
# node, is Q.  In each of the cell's 8 states with QN=1 (the 4 held by
# reset, RESETN=0 SETN=1, and the 4 with both inactive and QN=1) SH is low:
# MM24 is off with the whole VDD across it and no off device in series,
# its subthreshold current a path of its own from VDD (MM25 on) to VSS.
# Twice as long, it leaks less in what predict reads: each of those 8
# entries must miss, too low, and no other.  In the 12 QN=0 states (set
# alone, set and reset both low, or the flop holding Q=1) MM24 is on with
# no voltage across it; there each entry rose by 0.75 pW in the run the
# patch's header gives, within its limit.
test faults-d-asr {(d) MM24 of DFFASRHQNx1_R (the set/reset flop) twice as long in what predict reads: S4.1 misses by value on each of its 8 QN=1 states and no other, too low} -body {
    set v [::faults::d_check s46_d_long_asr DFFASRHQNx1_ASAP7_75t_R]
    set keys [lsort [lmap x [::faults::misses [::faults::run s46_d_long_asr]] {lindex $x 1}]]
    list {*}$v $keys
} -result {fail 1 {} {{CLK=0 D=0 RESETN=0 SETN=1 QN=1} {CLK=0 D=0 RESETN=1 SETN=1 QN=1} {CLK=0 D=1 RESETN=0 SETN=1 QN=1} {CLK=0 D=1 RESETN=1 SETN=1 QN=1} {CLK=1 D=0 RESETN=0 SETN=1 QN=1} {CLK=1 D=0 RESETN=1 SETN=1 QN=1} {CLK=1 D=1 RESETN=0 SETN=1 QN=1} {CLK=1 D=1 RESETN=1 SETN=1 QN=1}}}

cleanupTests
