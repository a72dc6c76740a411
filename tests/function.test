# function.test -- S4.4: the function a Liberty writes for a sequential
# cell against a transient ngspice run of its kit netlist
# (::otis::verify::function, otis/verify_function.tcl).
#
# ngspice runs: one transient a cell, and the deck of a cell is the same
# in every test that checks a Liberty on it, so it runs once (then comes
# from the deck cache): DFFHQNx1_R, and one cell of each flip-flop class
# (section 6: DFFHQNx1_R, DFFHQx4_SL, DFFLQNx1_L, DFFLQx4_R); the
# garbled-netlist test runs one more, and fails.  The planted patches
# (tests/cases/faults/s44_*.patch) each run the S1 session in a copy of
# the project (its decks come from the same cache).  The judgement
# (fn::judge) and the waveform reader (fn::read_wave) are also tested
# without ngspice, on waveforms made here: the fake kits and the waveform
# files are written into the run folder.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::otis_test::fn {
    variable cell DFFHQNx1_ASAP7_75t_R
    variable dir [file join $::env(OTIS_RUN_DIR) function]
    variable faults [file join $::otis_test::tests cases faults]
    # Fake kits (netlists holding kit text) live in the run folder and are
    # removed at the end.
    variable tmp [file join $::env(OTIS_RUN_DIR) function_kits]
    # One kit cell of each flip-flop class (one L, one SL among them):
    # class cell edge (rise, fall) output pin, its Liberty clocked_on and
    # output function.
    variable classes {
        DFFHQN DFFHQNx1_ASAP7_75t_R  rise QN CLK  IQN
        DFFHQ  DFFHQx4_ASAP7_75t_SL  rise Q  CLK  IQ
        DFFLQN DFFLQNx1_ASAP7_75t_L  fall QN !CLK IQN
        DFFLQ  DFFLQx4_ASAP7_75t_R   fall Q  !CLK IQ
    }
}
file delete -force $::otis_test::fn::dir $::otis_test::fn::tmp
file mkdir $::otis_test::fn::dir $::otis_test::fn::tmp


# A minimal Liberty holding CELL with the pins CLK, D and the output OUT
# (QN by default: the pins of the DFFHQN class) and an ff group with
# CLOCKED and NEXT, OUT's function QN.  Returns its path.
proc ::otis_test::fn::liberty {name clocked next qn {cell ""} {out QN}} {
    variable dir
    if {$cell eq ""} {set cell $::otis_test::fn::cell}
    set path [file join $dir $name.lib]
    set f [open $path w]
    puts $f [string map [list @CELL@ $cell @CLOCKED@ $clocked @NEXT@ $next @QN@ $qn @OUT@ $out] {library (otis_function_test) {
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  cell (@CELL@) {
    ff (IQ,IQN) {
      clocked_on : "@CLOCKED@";
      next_state : "@NEXT@";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (@OUT@) {
      direction : output;
      function : "@QN@";
    }
  }
}}]
    close $f
    return $path
}

# The result without its samples, and the set of simulated levels.
proc ::otis_test::fn::brief {r} {
    set out [dict remove $r samples out runs]
    dict set out levels [lsort -unique [lmap s [dict get $r samples] {lindex $s 3}]]
    return $out
}

# A fake kit: a PDK_ROOT whose asap7 folder holds the real kit's models
# (linked, not copied) and a netlist folder holding the files given as
# {name text ...}.  Returns the folder to use as PDK_ROOT.
proc ::otis_test::fn::fake_kit {name files} {
    variable tmp
    set pdk [file join $tmp $name]
    set root [file join $pdk asap7]
    file delete -force $pdk
    file mkdir [file join $root netlist]
    set real [::otis::kit::root]
    file link -symbolic [file join $root models] [file join $real models]
    foreach {fname text} $files {
        set f [open [file join $root netlist $fname] w]
        puts $f $text
        close $f
    }
    return $pdk
}

# Run BODY with PDK_ROOT set to PDK, restoring it after.
proc ::otis_test::fn::with_kit {pdk body} {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) $pdk
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

# The raw subckt text of CELL in the kit's R netlist (read where it
# lies; the fake kits below hold it in the run folder, removed at the
# end).
proc ::otis_test::fn::kit_subckt {cell} {
    set f [open [::otis::kit::netlist R cdl]]
    set text [read $f]
    close $f
    set a [string first ".SUBCKT $cell " $text]
    set b [string first .ENDS $text $a]
    if {$a < 0 || $b < 0} {error "subckt $cell not found in the kit"}
    return [string range $text $a [expr {$b + 4}]]
}

otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
otis::cells [list $::otis_test::fn::cell]

# ---------------------------------------------------------------------
# Liberty boolean expressions and the stimulus (no simulator)
# ---------------------------------------------------------------------

test function-1.1 {boolean expressions in Liberty syntax} -body {
    set vals {A 1 B 0 C 1 D 0}
    lmap e {D !D D' A&B A*B {A B} A|B A+B A^C {!(A & B)} {(A+B)*C} {A B' C}
            {!A | B ^ C} {A & !B | D} 0 1 "!0"} {
        ::otis::verify::fn::eval_bool $e $vals
    }
} -result {0 1 1 0 0 0 1 1 0 1 1 1 1 1 0 1 1}

test function-1.2 {an unknown value propagates unless an operand decides} -body {
    set vals {D 1 IQ x IQN x}
    lmap e {IQ !IQ {D & IQ} {!D & IQ} {D | IQ} {!D | IQ} D} {
        ::otis::verify::fn::eval_bool $e $vals
    }
} -result {x x x 0 1 x 1}

test function-1.3 {a bad expression is an OTIS error} -body {
    lmap e {{D &} {(D} {D)} {Q} {D # D} {}} {
        catch {::otis::verify::fn::eval_bool $e {D 1}} msg opts
        dict get $opts -errorcode
    }
} -result [lrepeat 6 {OTIS FUNCTION 73}]

# What the stimulus gives a flop that stores D at its ACTIVE edge (rise
# or fall), counted from fn::edges over the edges fn::judge judges (every
# edge but edge 0): dict {active N values {..} judged N opposite N keep0
# N keep1 N set01 N set10 N}.  active: its active edges; values: the data
# values they store; judged: its inactive edges after edge 0; opposite:
# those of them whose data is opposite to the stored value (none before
# its first active edge, where the value is unknown); keep0 .. set10: its
# active edges after the first that keep 0, keep 1, set 0 to 1 and 1 to 0.
proc ::otis_test::fn::stimulus_counts {active} {
    set out [dict create active 0 values {} judged 0 opposite 0 keep0 0 keep1 0 set01 0 set10 0]
    set stored x
    set k 0
    foreach e [::otis::verify::fn::edges] {
        set d [dict get $e d]
        if {[dict get $e kind] eq $active} {
            dict incr out active
            dict lappend out values $d
            if {$stored ne "x"} {
                dict incr out [dict get {00 keep0 11 keep1 01 set01 10 set10} $stored$d]
            }
            set stored $d
        } elseif {$k > 0} {
            dict incr out judged
            if {$stored ne "x" && $d ne $stored} {dict incr out opposite}
        }
        incr k
    }
    dict set out values [lsort -unique [dict get $out values]]
    return $out
}

test function-1.4 {stimulus: a positive-edge flop has at least 7 judged inactive edges with data opposite to its stored value, a negative-edge flop at least 6; each stores both values and keeps and overwrites a stored value each way} -body {
    # The floors (7, 6, both values, each of keep0 .. set10 at least
    # once), then the counts that the comment of fn::data gives.
    set out {}
    foreach {active floor} {rise 7 fall 6} {
        set c [::otis_test::fn::stimulus_counts $active]
        set ok [expr {[dict get $c opposite] >= $floor && [dict get $c values] eq {0 1}}]
        foreach k {keep0 keep1 set01 set10} {
            if {[dict get $c $k] < 1} {set ok 0}
        }
        lappend out [list $active floors $ok {*}$c]
    }
    join $out \n
} -result {rise floors 1 active 11 values {0 1} judged 11 opposite 9 keep0 2 keep1 2 set01 3 set10 3
fall floors 1 active 11 values {0 1} judged 10 opposite 6 keep0 2 keep1 2 set01 3 set10 3}

test function-1.26 {stimulus: edge times increase; in edges 0-13 each falling edge sees the opposite of the value the rising edge before it stored, in edges 14-21 each rising edge the opposite of what the falling edge before it stored; in each stretch rising and falling edges each see both data values} -body {
    set edges [::otis::verify::fn::edges]
    set last 0
    set gaps {}
    set out {}
    foreach {first end} {0 13 14 21} {
        set seen [dict create rise {} fall {}]
        set opposite {}
        for {set k $first} {$k <= $end} {incr k} {
            set e [lindex $edges $k]
            set t [dict get $e t]
            lappend gaps [expr {$t > $last}]
            set last $t
            dict lappend seen [dict get $e kind] [dict get $e d]
            # The stretch's favoured kind of inactive edge: falling in the
            # first, rising in the second.
            set judged [expr {$first == 0 ? "fall" : "rise"}]
            if {[dict get $e kind] eq $judged} {
                lappend opposite [expr {[dict get $e d] ne [dict get [lindex $edges $k-1] d]}]
            }
        }
        lappend out [list $first-$end [lsort -unique [dict get $seen rise]] \
            [lsort -unique [dict get $seen fall]] [lsort -unique $opposite] [llength $opposite]]
    }
    list [llength $edges] [lsort -unique $gaps] {*}$out
} -result {22 1 {0-13 {0 1} {0 1} 1 7} {14-21 {0 1} {0 1} 1 4}}

# An ideal flip-flop as a waveform: it stores D at each EDGE (rise or
# fall, or both: a flop that is wrongly active at both edges) of the
# clock at least 30 ps before T, 0 before its first such edge; its output OUT is the stored value (Q) or its inverse (QN), at 0
# or VDD.
proc ::otis_test::fn::flop {edge out vdd t} {
    set q 0
    foreach e [::otis::verify::fn::edges] {
        if {[dict get $e t] + 30e-12 > $t} break
        if {$edge eq "both" || [dict get $e kind] eq $edge} {
            set q [dict get $e d]
        }
    }
    if {$out eq "QN"} {set q [expr {!$q}]}
    return [expr {$q ? $vdd : 0.0}]
}
# The ideal positive-edge flop with QN output: QN is !D of the last
# rising edge at least 30 ps before T; VDD before any edge.
proc ::otis_test::fn::ideal {vdd t} {
    return [flop rise QN $vdd $t]
}
# The same with the level at one time SPOT replaced by V.
proc ::otis_test::fn::spoiled {vdd spot v t} {
    if {abs($t - $spot) < 1e-13} {return $v}
    return [ideal $vdd $t]
}
set ::otis_test::fn::view {kind ff vars {IQ IQN} clocked_on CLK next_state D
    inputs {CLK D} output QN function IQN}

test function-1.5 {judge: an ideal waveform passes} -body {
    set r [::otis::verify::fn::judge $::otis_test::fn::view CLK D {::otis_test::fn::ideal 0.7} 0.7]
    ::otis_test::fn::brief $r
} -result {verdict pass mismatches 0 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1}}

test function-1.6 {judge: one sample half-way between the rails is undecided, a fail} -body {
    # The sample 200 ps after the fourth edge.
    set spot [expr {[dict get [lindex [::otis::verify::fn::edges] 3] t] + 200e-12}]
    set r [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis_test::fn::spoiled 0.7 $spot 0.35] 0.7]
    ::otis_test::fn::brief $r
} -result {verdict fail mismatches 1 undecided 1 compared 43 active_edges 11 inactive_edges 11 inactive_changed 1 levels {0 1 x}}

test function-1.7 {judge: 11% of VDD off a rail is undecided; 9% is the rail} -body {
    lmap v {0.077 0.063 0.623 0.637} {::otis::verify::fn::level $v 0.7}
} -result {x 0 x 1}

test function-1.8 {judge: a Liberty whose clock never makes an edge active is a fail} -body {
    set view [dict replace $::otis_test::fn::view clocked_on 0]
    set r [::otis::verify::fn::judge $view CLK D {::otis_test::fn::ideal 0.7} 0.7]
    list [dict get $r verdict] [dict get $r compared]
} -result {fail 0}

test function-1.9 {the rail band on the far side of each rail: below 0 V and above VDD} -body {
    # 9% of VDD below 0 V is 0, 11% below is undecided; 9% above VDD is
    # 1, 11% above is undecided; a full VDD beyond either rail is undecided.
    lmap v {-0.063 -0.077 0.763 0.777 -0.7 1.4} {::otis::verify::fn::level $v 0.7}
} -result {0 x 1 x x x}

# The time of the sample WHEN (before or after) of edge K.
proc ::otis_test::fn::sample_t {k when} {
    set t [dict get [lindex [::otis::verify::fn::edges] $k] t]
    set off [dict get $::otis::verify::fn::timing $when]
    return [expr {$when eq "before" ? $t - $off : $t + $off}]
}

# The verdict's terms alone.  A term alone needs the others clean, and
# with this view an undecided sample is also a mismatch wherever the
# Liberty defines the output, and an output that changes across an
# inactive edge disagrees with the Liberty on one side of it.  So the
# undecided and inactive-edge cases use a view whose first active edge is
# late (clocked_on "CLK & D": rising edges with D = 1 only, the first of
# them edge 2), which leaves the Liberty's output undefined at the four
# samples before it, and a waveform that agrees with that view.
set ::otis_test::fn::late_view {kind ff vars {IQ IQN} clocked_on {CLK & D} next_state D
    inputs {CLK D} output QN function IQN}
# QN of the late view: VDD until 30 ps after edge 2, 0 after (D is 1 at
# every active edge, so IQ is 1 from then on).
proc ::otis_test::fn::late {vdd t} {
    if {$t < [dict get [lindex [::otis::verify::fn::edges] 2] t] + 30e-12} {return $vdd}
    return 0.0
}
proc ::otis_test::fn::late_spoiled {vdd spot v t} {
    if {abs($t - $spot) < 1e-13} {return $v}
    return [late $vdd $t]
}
proc ::otis_test::fn::constant {v t} {
    return $v
}

test function-1.10 {judge, late view: its own waveform passes; four samples are not compared} -body {
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::late_view CLK D \
        {::otis_test::fn::late 0.7} 0.7]
} -result {verdict pass mismatches 0 undecided 0 compared 39 active_edges 5 inactive_edges 16 inactive_changed 0 levels {0 1}}

test function-1.11 {judge, a mismatch alone: one sample after an active edge at the wrong rail fails} -body {
    # Edge 2 rises with D = 1, so QN is 0 after it; the sample 200 ps
    # after it is put at VDD.  The next sample (before edge 3) is clean.
    set spot [::otis_test::fn::sample_t 2 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis_test::fn::spoiled 0.7 $spot 0.7] 0.7]
} -result {verdict fail mismatches 1 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1}}

test function-1.12 {judge, an undecided sample alone (where the Liberty is undefined) fails} -body {
    # The sample 200 ps after edge 0 (the first, so no inactive edge is
    # judged across it), half-way between the rails.
    set spot [::otis_test::fn::sample_t 0 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::late_view CLK D \
        [list ::otis_test::fn::late_spoiled 0.7 $spot 0.35] 0.7]
} -result {verdict fail mismatches 0 undecided 1 compared 39 active_edges 5 inactive_edges 16 inactive_changed 0 levels {0 1 x}}

test function-1.13 {judge, an inactive edge that changes QN alone (at the rails, where the Liberty is undefined) fails} -body {
    # Edge 1 falls (inactive); the sample after it is put at 0 V while
    # the one before it is at VDD.
    set spot [::otis_test::fn::sample_t 1 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::late_view CLK D \
        [list ::otis_test::fn::late_spoiled 0.7 $spot 0.0] 0.7]
} -result {verdict fail mismatches 0 undecided 0 compared 39 active_edges 5 inactive_edges 16 inactive_changed 1 levels {0 1}}

test function-1.14 {judge, nothing compared alone: no active edge and a steady output fails} -body {
    set view [dict replace $::otis_test::fn::view clocked_on 0]
    ::otis_test::fn::brief [::otis::verify::fn::judge $view CLK D {::otis_test::fn::constant 0.7} 0.7]
} -result {verdict fail mismatches 0 undecided 0 compared 0 active_edges 0 inactive_edges 21 inactive_changed 0 levels 1}

# The rail band in the judgement, below 0 V where the Liberty says 0 (the
# sample after edge 2) and above VDD where it says 1 (the sample after
# edge 0): 9% of VDD beyond the rail passes, 11% fails as undecided (and,
# the Liberty defining the output there, as a mismatch).
test function-1.15 {judge: 9% of VDD below 0 V where QN is 0 passes} -body {
    set spot [::otis_test::fn::sample_t 2 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis_test::fn::spoiled 0.7 $spot -0.063] 0.7]
} -result {verdict pass mismatches 0 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1}}

test function-1.16 {judge: 11% of VDD below 0 V where QN is 0 fails} -body {
    set spot [::otis_test::fn::sample_t 2 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis_test::fn::spoiled 0.7 $spot -0.077] 0.7]
} -result {verdict fail mismatches 1 undecided 1 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1 x}}

test function-1.17 {judge: 9% of VDD above VDD where QN is 1 passes} -body {
    set spot [::otis_test::fn::sample_t 0 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis_test::fn::spoiled 0.7 $spot 0.763] 0.7]
} -result {verdict pass mismatches 0 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1}}

test function-1.18 {judge: 11% of VDD above VDD where QN is 1 fails} -body {
    set spot [::otis_test::fn::sample_t 0 after]
    ::otis_test::fn::brief [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis_test::fn::spoiled 0.7 $spot 0.777] 0.7]
} -result {verdict fail mismatches 1 undecided 1 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1 x}}

# The negative edge and the Q output, on ideal waveforms: a view whose
# clocked_on, next_state D and output function are given.  Negative-edge
# views store at the falling edges, the first of them edge 1, so the two
# samples before it (after edge 0, before edge 1) are not compared: 41 of
# the 43; edge 0, the first, is not judged as an inactive edge either, so
# 10 inactive (rising) edges remain.
proc ::otis_test::fn::view_of {clocked fn {out QN}} {
    return [dict create kind ff vars {IQ IQN} clocked_on $clocked next_state D \
        inputs {CLK D} output $out function $fn]
}
# judge of VIEW on the ideal flop of EDGE and OUT, as brief.
proc ::otis_test::fn::judge_ideal {view edge out} {
    return [brief [::otis::verify::fn::judge $view CLK D \
        [list ::otis_test::fn::flop $edge $out 0.7] 0.7]]
}

test function-1.19 {judge: an ideal negative-edge flop (QN) passes under clocked_on !CLK} -body {
    ::otis_test::fn::judge_ideal [::otis_test::fn::view_of !CLK IQN] fall QN
} -result {verdict pass mismatches 0 undecided 0 compared 41 active_edges 11 inactive_edges 10 inactive_changed 0 levels {0 1}}

test function-1.20 {judge: the ideal negative-edge flop fails under clocked_on CLK; 7 of its 11 falling edges change QN} -body {
    # The falling edges see D = 1 0 1 1 0 0 1 0 0 1 1 from a stored 0: QN
    # changes at all but the 4th, 6th, 9th and 11th.
    set r [::otis_test::fn::judge_ideal [::otis_test::fn::view_of CLK IQN] fall QN]
    list [dict get $r verdict] [expr {[dict get $r mismatches] > 0}] \
        [dict get $r inactive_edges] [dict get $r inactive_changed] [dict get $r undecided]
} -result {fail 1 11 7 0}

test function-1.21 {judge: the ideal positive-edge flop fails under clocked_on !CLK; 6 of its 10 judged rising edges change QN} -body {
    # The rising edges after the first see D = 1 0 0 1 1 0 0 1 1 0 from a
    # stored 0: QN changes at all but the 3rd, 5th, 7th and 9th.
    set r [::otis_test::fn::judge_ideal [::otis_test::fn::view_of !CLK IQN] rise QN]
    list [dict get $r verdict] [expr {[dict get $r mismatches] > 0}] \
        [dict get $r inactive_edges] [dict get $r inactive_changed] [dict get $r undecided]
} -result {fail 1 10 6 0}

test function-1.27 {judge: an ideal flop wrongly active at both edges fails under CLK with 9 of its 11 falling edges changing QN, under !CLK with 6 of its 10 judged rising edges; the counts of function-1.4} -body {
    # Such a flop changes QN at an edge exactly when the edge's data is
    # opposite to the value it holds, so the inactive edges that change
    # are the ones with opposite data that function-1.4 counts.
    set out {}
    foreach clocked {CLK !CLK} {
        set r [::otis_test::fn::judge_ideal [::otis_test::fn::view_of $clocked IQN] both QN]
        lappend out [list $clocked [dict get $r verdict] [dict get $r inactive_edges] \
            [dict get $r inactive_changed] [dict get $r undecided]]
    }
    set out
} -result {{CLK fail 11 9 0} {!CLK fail 10 6 0}}

test function-1.22 {judge: an ideal positive-edge flop with a Q output passes under function IQ} -body {
    ::otis_test::fn::judge_ideal [::otis_test::fn::view_of CLK IQ Q] rise Q
} -result {verdict pass mismatches 0 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 levels {0 1}}

test function-1.23 {judge: the Q output fails under function IQN at every sample; a QN output fails under IQ at every sample} -body {
    set out {}
    foreach {fn pin} {IQN Q IQ QN} {
        set r [::otis_test::fn::judge_ideal [::otis_test::fn::view_of CLK $fn $pin] rise $pin]
        lappend out [dict get $r verdict] [dict get $r mismatches] [dict get $r compared]
    }
    set out
} -result {fail 43 43 fail 43 43}

test function-1.24 {judge: an ideal negative-edge flop with a Q output passes under !CLK and IQ, fails under CLK or IQN} -body {
    set out {}
    foreach {clocked fn} {!CLK IQ CLK IQ !CLK IQN} {
        set r [::otis_test::fn::judge_ideal [::otis_test::fn::view_of $clocked $fn Q] fall Q]
        lappend out [list $clocked $fn [dict get $r verdict] [dict get $r mismatches] [dict get $r compared]]
    }
    # Under CLK the mismatches are counted, not fixed here; all the others are.
    lset out 1 3 [expr {[lindex $out 1 3] > 0}]
    set out
} -result {{!CLK IQ pass 0 41} {CLK IQ fail 1 43} {!CLK IQN fail 41 41}}

test function-1.25 {lib_view: a Liberty's Q output, its function IQ and clocked_on !CLK are read as written} -body {
    set path [::otis_test::fn::liberty view_q !CLK D IQ DFFLQx4_ASAP7_75t_R Q]
    ::otis::verify::fn::lib_view [::otis::liberty::read $path] DFFLQx4_ASAP7_75t_R $path
} -result {kind ff vars {IQ IQN} clocked_on !CLK next_state D inputs {CLK D} output Q function IQ}

# ---------------------------------------------------------------------
# The real cell (one ngspice run, then the deck cache)
# ---------------------------------------------------------------------

test function-2.1 {the kit cell agrees with clocked_on CLK, next_state D, QN = IQN} -body {
    set r [::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty good CLK D IQN]]
    list [::otis_test::fn::brief $r] [expr {[dict get $r runs] <= 1}]
} -result {{verdict pass mismatches 0 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 output QN levels {0 1}} 1}

test function-2.2 {the simulated QN: !D of the last rising edge, at the rails} -body {
    set r [::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty good CLK D IQN]]
    set bad {}
    foreach s [dict get $r samples] {
        lassign $s t clk d sim lib v
        set want [::otis_test::fn::ideal 0.7 $t]
        if {abs($v - $want) > 0.035} {lappend bad $s}
    }
    set bad
} -result {}

test function-2.3 {QN = !IQ is the same function and passes} -body {
    set r [::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty not_iq CLK D !IQ]]
    dict get $r verdict
} -result pass

test function-2.4 {clocked_on !CLK fails: mismatches, and rising edges (inactive) change QN} -body {
    set r [::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty neg_clk !CLK D IQN]]
    list [dict get $r verdict] [expr {[dict get $r mismatches] > 0}] \
        [expr {[dict get $r inactive_changed] > 0}] [dict get $r undecided]
} -result {fail 1 1 0}

test function-2.5 {next_state !D fails at every sample} -body {
    set r [::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty not_d CLK !D IQN]]
    list [dict get $r verdict] [expr {[dict get $r mismatches] == [dict get $r compared]}] [dict get $r compared]
} -result {fail 1 43}

test function-2.6 {QN = IQ fails at every sample} -body {
    set r [::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty qn_iq CLK D IQ]]
    list [dict get $r verdict] [expr {[dict get $r mismatches] == [dict get $r compared]}] [dict get $r compared]
} -result {fail 1 43}

# ---------------------------------------------------------------------
# Checks that cannot be made are OTIS errors
# ---------------------------------------------------------------------

test function-3.1 {a Liberty without the cell is an OTIS error} -body {
    set lib [::otis_test::fn::liberty other CLK D IQN DFFHQNx2_ASAP7_75t_R]
    catch {::otis::verify::function $::otis_test::fn::cell $lib} msg opts
    list [dict get $opts -errorcode] [string match *DFFHQNx2* $msg]
} -result {{OTIS LIBERTY 78} 1}

test function-3.2 {a missing Liberty is an OTIS error} -body {
    catch {::otis::verify::function $::otis_test::fn::cell \
        [file join $::otis_test::fn::dir none.lib]} msg opts
    dict get $opts -errorcode
} -result {OTIS LIBERTY 40}

test function-3.3 {a cell that otis::cells did not confirm is an OTIS error} -body {
    catch {::otis::verify::function DFFHQNx3_ASAP7_75t_R \
        [::otis_test::fn::liberty good CLK D IQN]} msg opts
    dict get $opts -errorcode
} -result {OTIS ORDER 77}

test function-3.4 {a missing kit netlist is an OTIS error} -body {
    set root [::otis_test::fn::fake_kit nonetlist {}]
    ::otis_test::fn::with_kit $root {
        catch {::otis::verify::function $::otis_test::fn::cell \
            [::otis_test::fn::liberty good CLK D IQN]} msg opts
    }
    dict get $opts -errorcode
} -result {OTIS NETLIST 60}

test function-3.5 {a kit netlist whose cell has no .ENDS is an OTIS error} -body {
    set text [::otis_test::fn::kit_subckt $::otis_test::fn::cell]
    set text [string range $text 0 [string last .ENDS $text]-1]
    set root [::otis_test::fn::fake_kit noends [list asap7sc7p5t_28_R.cdl $text]]
    ::otis_test::fn::with_kit $root {
        catch {::otis::verify::function $::otis_test::fn::cell \
            [::otis_test::fn::liberty good CLK D IQN]} msg opts
    }
    dict get $opts -errorcode
} -result {OTIS NETLIST 61}

test function-3.6 {a garbled netlist that makes ngspice fail is an OTIS error} -body {
    # One device's model name garbled: ngspice finds no such model.
    set text [::otis_test::fn::kit_subckt $::otis_test::fn::cell]
    set n [regsub {(\nMM\S+ [^\n]*?)nmos_rvt} $text {\1nmos_garbled} text]
    set root [::otis_test::fn::fake_kit garbled [list asap7sc7p5t_28_R.cdl $text]]
    set runs $::otis::decks::runs
    ::otis_test::fn::with_kit $root {
        catch {::otis::verify::function $::otis_test::fn::cell \
            [::otis_test::fn::liberty good CLK D IQN]} msg opts
    }
    list $n [dict get $opts -errorcode] [expr {$::otis::decks::runs - $runs}] [string match *ngspice* $msg]
} -result {1 {OTIS RUN 76} 1 1}

test function-3.7 {a Liberty expression that cannot be read is an OTIS error} -body {
    catch {::otis::verify::function $::otis_test::fn::cell \
        [::otis_test::fn::liberty bad_expr CLK {D &} IQN]} msg opts
    dict get $opts -errorcode
} -result {OTIS FUNCTION 73}

# ---------------------------------------------------------------------
# The waveform ngspice writes, read by fn::read_wave: a file that is
# garbled, lacks a column or ends early is an OTIS error 75.  The files
# are written here into the run folder, from the ideal flop above, in the
# layout of ngspice's wrdata (a header of names, one row of numbers a
# time point).
# ---------------------------------------------------------------------

# The deck's stop time, as fn::deck sets it.
proc ::otis_test::fn::tstop {} {
    set timing $::otis::verify::fn::timing
    return [expr {[dict get [lindex [::otis::verify::fn::edges] end] t] + [dict get $timing after] \
        + 4 * [dict get $timing slew]}]
}

# Rows {time clk d qn} every 10 ps from 0 to the stop time STOP (the
# deck's by default): the clock and data as the deck drives them (steps,
# no slew), QN from the ideal flop.
proc ::otis_test::fn::wave_rows {vdd {stop ""}} {
    if {$stop eq ""} {set stop [tstop]}
    set edges [::otis::verify::fn::edges]
    set dshift [dict get $::otis::verify::fn::timing dshift]
    set times {}
    for {set k 0} {$k * 10e-12 < $stop} {incr k} {lappend times [expr {$k * 10e-12}]}
    lappend times $stop
    set rows {}
    foreach t $times {
        set clk 0
        set d [dict get [lindex $edges 0] d]
        foreach e $edges {
            if {[dict get $e t] <= $t} {set clk [dict get $e clk_after]}
            if {[dict get $e t] - $dshift <= $t} {set d [dict get $e d]}
        }
        lappend rows [list $t [expr {$clk * $vdd}] [expr {$d * $vdd}] [ideal $vdd $t]]
    }
    return $rows
}

# Write NAMES and ROWS (lists of numbers, or the word nan) as a wrdata
# file NAME in the run folder; returns its path.
proc ::otis_test::fn::wave_file {name names rows} {
    variable dir
    set path [file join $dir $name.txt]
    set f [open $path w]
    puts $f " [join [lmap n $names {format %-16s $n}] { }]"
    foreach r $rows {
        puts $f " [join [lmap c $r {if {$c eq "nan"} {set c} else {format %.9e $c}}] { }]"
    }
    close $f
    return $path
}

# read_wave of PATH for CLK, D, QN at 0.7 V; the errorcode and a word of
# the message, or "read N rows" when it reads.
proc ::otis_test::fn::read {path {stop ""}} {
    if {$stop eq ""} {set stop [tstop]}
    if {[catch {::otis::verify::fn::read_wave $path CLK D QN $stop 0.7} r opts]} {
        return [list [dict get $opts -errorcode] $r]
    }
    return "read [llength [dict get $r rows]] rows, columns [dict get $r cols]"
}

set ::otis_test::fn::names {time v(CLK) v(D) v(QN)}

test function-5.1 {read_wave: a whole waveform reads, and the ideal flop in it passes} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    set path [::otis_test::fn::wave_file whole $::otis_test::fn::names $rows]
    set w [::otis::verify::fn::read_wave $path CLK D QN [::otis_test::fn::tstop] 0.7]
    set r [::otis::verify::fn::judge $::otis_test::fn::view CLK D \
        [list ::otis::verify::fn::At [dict get $w rows] [dict get $w cols QN]] 0.7]
    list [::otis_test::fn::read $path] [dict get $r verdict] [dict get $r compared]
} -result {{read 1130 rows, columns CLK 1 D 2 QN 3} pass 43}

test function-5.2 {read_wave: a waveform without the output's column is an OTIS error 75} -body {
    set rows [lmap r [::otis_test::fn::wave_rows 0.7] {lrange $r 0 2}]
    set path [::otis_test::fn::wave_file no_qn [lrange $::otis_test::fn::names 0 2] $rows]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*no column v(QN)*}}

test function-5.3 {read_wave: a waveform without the data input's column is an OTIS error 75} -body {
    set rows [lmap r [::otis_test::fn::wave_rows 0.7] {lreplace $r 2 2}]
    set path [::otis_test::fn::wave_file no_d {time v(CLK) v(QN)} $rows]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*no column v(D)*}}

test function-5.4 {read_wave: a row that lacks a value (one column cut in one row) is an OTIS error 75} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    lset rows 400 [lrange [lindex $rows 400] 0 2]
    set path [::otis_test::fn::wave_file short_row $::otis_test::fn::names $rows]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*row of 3 values under 4 names*}}

test function-5.5 {read_wave: a value that is not a number is an OTIS error 75} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    lset rows 400 3 nan
    set path [::otis_test::fn::wave_file nan $::otis_test::fn::names $rows]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*not a number*}}

test function-5.6 {read_wave: a waveform that ends early (half-way) is an OTIS error 75} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    set path [::otis_test::fn::wave_file half $::otis_test::fn::names [lrange $rows 0 563]]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*ends at 5.63* before the deck's stop time*}}

test function-5.7 {read_wave: the stop-time tolerance, 1e-6 of the stop time: 2e-6 short fails, 0.5e-6 short reads} -body {
    set stop [::otis_test::fn::tstop]
    set out {}
    foreach short {2e-6 0.5e-6} {
        set rows [::otis_test::fn::wave_rows 0.7 [expr {$stop * (1 - $short)}]]
        set path [::otis_test::fn::wave_file short_$short $::otis_test::fn::names $rows]
        lappend out [lindex [::otis_test::fn::read $path $stop] 0]
    }
    set out
} -result {{OTIS RUN 75} read}

test function-5.8 {read_wave: a file with one row, a first column that is not time, no file: OTIS errors 75} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    set one [::otis_test::fn::wave_file one_row $::otis_test::fn::names [lrange $rows 0 0]]
    set notime [::otis_test::fn::wave_file no_time {v(CLK) time v(D) v(QN)} \
        [lmap r $rows {list [lindex $r 1] [lindex $r 0] [lindex $r 2] [lindex $r 3]}]]
    list [lindex [::otis_test::fn::read $one] 0] [lindex [::otis_test::fn::read $notime] 0] \
        [lindex [::otis_test::fn::read [file join $::otis_test::fn::dir no_such_wave.txt]] 0]
} -result {{OTIS RUN 75} {OTIS RUN 75} {OTIS RUN 75}}

test function-5.9 {read_wave: time that goes back is an OTIS error 75} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    set r [lindex $rows 300]
    lset rows 300 [lindex $rows 301]
    lset rows 301 $r
    set path [::otis_test::fn::wave_file back $::otis_test::fn::names $rows]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*time goes back*}}

test function-5.10 {read_wave: clock and data columns swapped (an input not as the deck drives it) is an OTIS error 75} -body {
    set rows [::otis_test::fn::wave_rows 0.7]
    set path [::otis_test::fn::wave_file swapped {time v(D) v(CLK) v(QN)} $rows]
    ::otis_test::fn::read $path
} -match glob -result {{OTIS RUN 75} {*where the deck drives*}}

# ---------------------------------------------------------------------
# One cell of each flip-flop class (one ngspice run each, then the deck
# cache) against the Liberty OTIS writes: DFFHQN and DFFHQ capture on the
# rising edge, DFFLQN and DFFLQ on the falling edge (clocked_on !CLK); the
# Q outputs have the function IQ, the QN outputs IQN.
# ---------------------------------------------------------------------

# The Liberty that OTIS's write_lib writes for the class cells: the
# pipeline's (::otis_test::lib) when it holds them all, else one that the
# S1 session for the class cells writes here into the run folder.  Either
# way ::otis::cells holds the class cells after it.
proc ::otis_test::fn::class_lib {} {
    variable class_lib
    variable classes
    variable dir
    if {[info exists class_lib]} {return $class_lib}
    set cells [lmap {class cell edge pin clocked fn} $classes {set cell}]
    set lib [::otis_test::lib]
    set have [dict keys [dict get [::otis::liberty::read $lib] cells]]
    if {[llength [lmap c $cells {if {$c in $have} continue; set c}]] > 0} {
        otis::cells $cells
        otis::learn -stacks {1 2 3}
        otis::predict -states all
        set lib [otis::write_lib [file join $dir classes.lib]]
    }
    set class_lib $lib
}

test function-6.1 {one cell of each class: the Liberty OTIS writes has its class's edge and output function, and the check passes} -body {
    set lib [::otis_test::fn::class_lib]
    set out {}
    foreach {class cell edge pin clocked fn} $::otis_test::fn::classes {
        set rec [dict get [::otis::liberty::read $lib] cells $cell]
        set r [::otis::verify::function $cell $lib]
        lappend out [list $class [dict get $rec seq clocked_on] [dict get $rec seq next_state] \
            $pin [dict get $rec pins $pin function] [dict get $r output] [dict get $r verdict] \
            [dict get $r compared] [dict get $r mismatches] [dict get $r undecided] \
            [dict get $r active_edges] [dict get $r inactive_edges] [dict get $r inactive_changed]]
    }
    join $out \n
} -result {DFFHQN CLK D QN IQN QN pass 43 0 0 11 11 0
DFFHQ CLK D Q IQ Q pass 43 0 0 11 11 0
DFFLQN !CLK D QN IQN QN pass 41 0 0 11 10 0
DFFLQ !CLK D Q IQ Q pass 41 0 0 11 10 0}

test function-6.2 {one cell of each class: the simulated output is the ideal flop of its class, within 5% of VDD, wherever the Liberty defines it} -body {
    # Before the class's first active edge the stored value is the one the
    # operating point found; those samples are not compared.
    set lib [::otis_test::fn::class_lib]
    set bad {}
    set n {}
    foreach {class cell edge pin clocked fn} $::otis_test::fn::classes {
        set r [::otis::verify::function $cell $lib]
        set k 0
        foreach s [dict get $r samples] {
            lassign $s t clk d sim want_lib v
            if {$want_lib eq "x"} continue
            incr k
            set want [::otis_test::fn::flop $edge $pin 0.7 $t]
            if {abs($v - $want) > 0.035} {lappend bad [list $class $s]}
        }
        lappend n $class $k
    }
    list $n $bad
} -result {{DFFHQN 43 DFFHQ 43 DFFLQN 41 DFFLQ 41} {}}

test function-6.3 {one cell of each class against the four edge and output views: only its own class's passes} -body {
    # For each cell, Liberty files with clocked_on CLK or !CLK and output
    # function IQN or IQ on its own output pin.
    ::otis_test::fn::class_lib
    set out {}
    foreach {class cell edge pin clocked fn} $::otis_test::fn::classes {
        set row [list $class]
        foreach {c f} {CLK IQN CLK IQ !CLK IQN !CLK IQ} {
            set name [string map {! not_} "view_${class}_${c}_$f"]
            set r [::otis::verify::function $cell \
                [::otis_test::fn::liberty $name $c D $f $cell $pin]]
            lappend row [dict get $r verdict]
        }
        lappend out $row
    }
    join $out \n
} -result {DFFHQN pass fail fail fail
DFFHQ fail pass fail fail
DFFLQN fail fail pass fail
DFFLQ fail fail fail pass}

# ---------------------------------------------------------------------
# Planted patches: the class table write_lib writes from, changed in a
# copy of the project for one class or two; the copy's S1 session writes
# the Liberty for one cell of each class, and the function check of that
# copy must fail on the cells of the changed classes and pass on the
# others.
# ---------------------------------------------------------------------

# Run the S1 session for the class cells (one of each class) in a copy
# of the project with PATCH applied, and the function check of each cell
# against the Liberty the copy writes.  Returns a dict cell -> {clocked_on
# next_state function verdict mismatches compared inactive_changed}.
proc ::otis_test::fn::patched {patch} {
    variable dir
    variable classes
    set cells [lmap {class cell edge pin clocked fn} $classes {set cell}]
    set root [::otis_test::copy_project $dir [file join $::otis_test::fn::faults $patch]]
    # The copy's own run folder; the deck cache (OTIS_CACHE) is shared.
    set run [file join $root tests run]
    return [::otis_test::run_in $root [string map [list @CELLS@ [list $cells] @RUN@ [list $run]] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells @CELLS@
        otis::learn -stacks {1 2 3}
        otis::predict -states all
        set lib [otis::write_lib [file join $::env(OTIS_RUN_DIR) otis_tt.lib]]
        set out {}
        foreach cell @CELLS@ {
            set rec [dict get [::otis::liberty::read $lib] cells $cell]
            set seq [dict get $rec seq]
            set r [::otis::verify::function $cell $lib]
            dict set out $cell [list clocked_on [dict get $seq clocked_on] \
                next_state [dict get $seq next_state] \
                function [dict get $rec pins [dict get $r output] function] \
                verdict [dict get $r verdict] mismatches [dict get $r mismatches] \
                compared [dict get $r compared] inactive_changed [dict get $r inactive_changed]]
        }
        puts $out
    }]]
}
# The function check of CELL against the Liberty LIB in a copy of the
# project with PATCH applied (no learn or predict there: the Liberty is
# the one given).  Returns {errorcode message}, or {none VERDICT} when
# the check ends in a verdict.
proc ::otis_test::fn::patched_check {patch cell lib} {
    variable dir
    set root [::otis_test::copy_project $dir [file join $::otis_test::fn::faults $patch]]
    set run [file join $root tests run]
    return [::otis_test::run_in $root [string map [list @CELL@ [list $cell] @LIB@ [list $lib] @RUN@ [list $run]] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells [list @CELL@]
        if {[catch {::otis::verify::function @CELL@ @LIB@} r opts]} {
            puts [list [dict get $opts -errorcode] $r]
        } else {
            puts [list none [dict get $r verdict]]
        }
    }]]
}
# The verdict of each class's cell in the result R of patched: {class
# verdict ...}.
proc ::otis_test::fn::verdicts {r} {
    variable classes
    set out {}
    foreach {class cell edge pin clocked fn} $classes {
        lappend out $class [dict get $r $cell verdict]
    }
    return $out
}

test function-4.0 {each S4.4 patch says in its first line that it is a deliberate test bug} -body {
    set bad {}
    set files [lsort [glob -directory $::otis_test::fn::faults s44_*.patch]]
    foreach f $files {
        set ch [open $f]
        set first [gets $ch]
        close $ch
        if {![string match "DELIBERATE TEST BUG*" $first]} {lappend bad [file tail $f]}
    }
    list [lmap f $files {file tail $f}] $bad
} -result {{s44_clocked_on.patch s44_deck_steps.patch s44_negative_edge.patch s44_next_state.patch s44_q_function.patch} {}}

test function-4.1 {the unpatched project: the Liberty its write_lib writes passes} -body {
    set r [::otis::verify::function $::otis_test::fn::cell [::otis_test::lib]]
    ::otis_test::fn::brief $r
} -result {verdict pass mismatches 0 undecided 0 compared 43 active_edges 11 inactive_edges 11 inactive_changed 0 output QN levels {0 1}}

test function-4.2 {planted s44_clocked_on.patch: the copy writes clocked_on !CLK for DFFHQN, whose cell fails; the other classes' cells pass} -body {
    set r [::otis_test::fn::patched s44_clocked_on.patch]
    set q [dict get $r DFFHQNx1_ASAP7_75t_R]
    list [dict get $q clocked_on] [dict get $q next_state] [dict get $q verdict] \
        [expr {[dict get $q mismatches] > 0}] [expr {[dict get $q inactive_changed] > 0}] \
        [::otis_test::fn::verdicts $r]
} -result {!CLK D fail 1 1 {DFFHQN fail DFFHQ pass DFFLQN pass DFFLQ pass}}

test function-4.3 {planted s44_next_state.patch: the copy writes next_state !D for DFFHQN, whose cell fails at every sample; the other classes' cells pass} -body {
    set r [::otis_test::fn::patched s44_next_state.patch]
    set q [dict get $r DFFHQNx1_ASAP7_75t_R]
    list [dict get $q clocked_on] [dict get $q next_state] [dict get $q verdict] \
        [expr {[dict get $q mismatches] == [dict get $q compared]}] \
        [::otis_test::fn::verdicts $r]
} -result {CLK !D fail 1 {DFFHQN fail DFFHQ pass DFFLQN pass DFFLQ pass}}

test function-4.4 {planted s44_negative_edge.patch: the copy writes clocked_on CLK for DFFLQN and DFFLQ, whose cells fail; the positive-edge cells pass} -body {
    set r [::otis_test::fn::patched s44_negative_edge.patch]
    set out {}
    foreach cell {DFFLQNx1_ASAP7_75t_L DFFLQx4_ASAP7_75t_R} {
        set q [dict get $r $cell]
        lappend out [list [dict get $q clocked_on] [dict get $q verdict] \
            [expr {[dict get $q mismatches] > 0}] [expr {[dict get $q inactive_changed] > 0}]]
    }
    list {*}$out [::otis_test::fn::verdicts $r]
} -result {{CLK fail 1 1} {CLK fail 1 1} {DFFHQN pass DFFHQ pass DFFLQN fail DFFLQ fail}}

test function-4.5 {planted s44_q_function.patch: the copy writes function IQN on the Q outputs of DFFHQ and DFFLQ, whose cells fail at every sample; the QN cells pass} -body {
    set r [::otis_test::fn::patched s44_q_function.patch]
    set out {}
    foreach cell {DFFHQx4_ASAP7_75t_SL DFFLQx4_ASAP7_75t_R} {
        set q [dict get $r $cell]
        lappend out [list [dict get $q function] [dict get $q verdict] \
            [expr {[dict get $q mismatches] == [dict get $q compared]}]]
    }
    list {*}$out [::otis_test::fn::verdicts $r]
} -result {{IQN fail 1} {IQN fail 1} {DFFHQN pass DFFHQ fail DFFLQN pass DFFLQ fail}}

test function-4.6 {planted s44_deck_steps.patch: with the deck's former step options the transient of DFFLQNx1_L stops, and the check is an OTIS error 76, not a verdict} -body {
    lassign [::otis_test::fn::patched_check s44_deck_steps.patch DFFLQNx1_ASAP7_75t_L \
        [::otis_test::fn::class_lib]] code msg
    list $code [string match {*Timestep too small*} $msg]
} -result {{OTIS RUN 76} 1}

file delete -force $::otis_test::fn::tmp
cleanupTests
