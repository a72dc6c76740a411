# unseen.test -- otis::verify -unseen N ?-seed S? (S2.7): the population
# of (cell, state, corner) points, the seeded draw and its generator, the
# bad values of N and of the seed, the S4.1 judging of the drawn points
# (planted misses just past the limit on each side and for each term of
# the limit, one point among several; the worst in both orders), and the
# command end to end on the real kit (decks cached), with the user's
# session as it was after it, also when the flow fails, and the deck
# cache and run folder its flow uses.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::unseen_test {
    variable pop [otis::verify::unseen_population]
    variable D1 DFFHQNx1_ASAP7_75t_R
    variable D2 DFFHQNx2_ASAP7_75t_R
    variable D3 DFFLQNx1_ASAP7_75t_L

    # A point as unseen's flow hands it to the judge (powers in pW).
    proc pt {cell clk d qn surrogate direct {corner tt}} {
        set state [dict create CLK $clk D $d QN $qn]
        return [dict create cell $cell state $state corner $corner \
            when [otis::liberty::when_of {CLK D QN} $state] \
            surrogate $surrogate direct $direct]
    }
    # Three points that pass: A at 1000 pW (its limit is 5%, 50 pW), B at
    # 10 pW (its limit is 1 pW: 5% would be 0.5 pW), C at 200 pW.
    proc three {} {
        variable D1
        variable D2
        variable D3
        return [list [pt $D1 0 1 0 1001.0 1000.0] [pt $D2 1 0 1 10.2 10.0] [pt $D3 0 0 1 199.0 200.0]]
    }
    # The session variables that unseen must leave as they were.
    proc session {} {
        set out {}
        foreach v {corner cells tables predicted learn_stats written} {
            lappend out $v [set ::otis::$v]
        }
        foreach e {OTIS_RUN_DIR OTIS_CACHE} {
            lappend out $e [expr {[info exists ::env($e)] ? $::env($e) : "(not set)"}]
        }
        return $out
    }
    # The point lines of unseen's output: {cell when corner} each.
    proc point_lines {out} {
        set got {}
        foreach line [split $out \n] {
            if {[regexp {^(\S+_ASAP7_75t_\S+)\s+(\([^)]*\))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s+(ok|MISS)$} \
                    $line -> cell when corner s d e ok]} {
                lappend got [list $cell $when $corner $s $d $e $ok]
            }
        }
        return $got
    }
}

# --- the population ------------------------------------------------------

# The population worked out here, apart from the product's lists: every
# subckt of the kit's three plain netlists (read here, R then L then SL,
# each flavour's names in dictionary order) that is a D flip-flop (a name
# starting DFF) with the pins CLK, D and one output Q or QN and the two
# supplies, a latch (a name starting DHL, transparent while CLK is high,
# or DLL, while it is low) with the pins CLK, D, Q, a clock gate (a name
# starting ICG) with the pins CLK, ENA, GCLK, SE, a scan flop (a name
# starting SDF) with the pins CLK, D, QN, SE, SI, or the set/reset flop
# (a name starting DFFASR) with the pins CLK, D, QN, RESETn, SETn; each
# cell's states counted here in binary over its pins (a flop's and a
# latch's in the netlist's order, a clock gate's as CLK ENA SE GCLK, a
# scan flop's as CLK D SE SI QN, the set/reset flop's as CLK D RESETN
# SETN QN, the names of the kit's LEF; the first pin the most
# significant), at tt, leaving out the states a cell cannot reach: a
# transparent latch with Q unlike D, a clock gate with GCLK high while
# CLK is low, the set/reset flop with QN high while SETN is low or QN low
# while RESETN alone is low.
proc ::unseen_test::expected_population {} {
    set out {}
    foreach f {R L SL} {
        set path [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_$f.cdl]
        set cells [dict create]
        foreach line [split [::otis_test::slurp $path] \n] {
            if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> name pins]} continue
            if {"VDD" ni $pins || "VSS" ni $pins} continue
            set sig [lsearch -all -inline -not -regexp $pins {^(VDD|VSS)$}]
            if {[string match DFFASR* $name]} {
                if {[lsort $sig] ne {CLK D QN RESETn SETn}} continue
                set sig {CLK D RESETN SETN QN}
            } elseif {[string match SDF* $name]} {
                if {[lsort $sig] ne {CLK D QN SE SI}} continue
                set sig {CLK D SE SI QN}
            } elseif {[string match DFF* $name]} {
                if {[lrange $sig 0 1] ne {CLK D} || [llength $sig] != 3 || [lindex $sig 2] ni {Q QN}} continue
            } elseif {[regexp {^(DHL|DLL)x} $name]} {
                if {$sig ne {CLK D Q}} continue
            } elseif {[string match ICGx* $name]} {
                if {[lsort $sig] ne {CLK ENA GCLK SE}} continue
                set sig {CLK ENA SE GCLK}
            } else {
                continue
            }
            dict set cells $name $sig
        }
        foreach name [lsort -dictionary [dict keys $cells]] {
            set sig [dict get $cells $name]
            set n [llength $sig]
            for {set k 0} {$k < (1 << $n)} {incr k} {
                set st {}
                set v [dict create]
                for {set i 0} {$i < $n} {incr i} {
                    set bit [expr {($k >> ($n - 1 - $i)) & 1}]
                    lappend st "[lindex $sig $i]=$bit"
                    dict set v [lindex $sig $i] $bit
                }
                if {[string match DHL* $name] && [dict get $v CLK] && [dict get $v D] != [dict get $v Q]} continue
                if {[string match DLL* $name] && ![dict get $v CLK] && [dict get $v D] != [dict get $v Q]} continue
                if {[string match ICG* $name] && ![dict get $v CLK] && [dict get $v GCLK]} continue
                if {[string match DFFASR* $name] && ((![dict get $v SETN] && [dict get $v QN])
                        || (![dict get $v RESETN] && [dict get $v SETN] && ![dict get $v QN]))} continue
                lappend out [list $name [join $st " "] tt]
            }
        }
    }
    return $out
}

test unseen-pop-1 {the population is every state of every D flip-flop, scan flop, set/reset flop, latch and clock gate of the kit's netlists that the cell can reach, at tt, in the canonical order, each point once: against an enumeration written here} -body {
    set pop $::unseen_test::pop
    set got [lmap p $pop {
        list [dict get $p cell] [join [lmap {pin v} [dict get $p state] {string cat $pin = $v}] " "] [dict get $p corner]
    }]
    set want [::unseen_test::expected_population]
    list [llength $want] [expr {$got eq $want}] [llength [lsort -unique $got]] \
        [lindex $got 0] [lindex $got 7] [lindex $got end]
} -result {1488 1 1488 {DFFASRHQNx1_ASAP7_75t_R {CLK=0 D=0 RESETN=0 SETN=0 QN=0} tt} {DFFASRHQNx1_ASAP7_75t_R {CLK=0 D=1 RESETN=1 SETN=0 QN=0} tt} {SDFLx4_ASAP7_75t_SL {CLK=1 D=1 SE=1 SI=1 QN=1} tt}}

# --- the generator ----------------------------------------------------------

# The published splitmix64 outputs for the state 1234567 (Rosetta Code,
# "Pseudo-random numbers/Splitmix64") and the first for the state 0.
test unseen-prng-1 {the generator is splitmix64: its outputs for 1234567 and 0 are the published ones} -body {
    set s 1234567
    set out {}
    for {set i 0} {$i < 5} {incr i} {lappend out [otis::verify::prng::Next s]}
    set z 0
    lappend out [format %llX [otis::verify::prng::Next z]]
} -result {6457827717110365317 3203168211198807973 9817491932198370423 4593380528125082431 16408922859458223821 E220A8397B1DCDAF}

test unseen-prng-2 {Below K gives every value of 0..K-1 and none other} -body {
    set s 5
    set seen [dict create]
    for {set i 0} {$i < 2000} {incr i} {dict incr seen [otis::verify::prng::Below s 7]}
    set s 9
    set one {}
    for {set i 0} {$i < 20} {incr i} {lappend one [otis::verify::prng::Below s 1]}
    list [lsort -integer [dict keys $seen]] [lsort -unique $one]
} -result {{0 1 2 3 4 5 6} 0}

# --- the draw --------------------------------------------------------------

test unseen-draw-1 {the same seed gives the same draw, twice and after srand and rand in between} -body {
    set a [otis::verify::unseen_draw $::unseen_test::pop 7 11]
    set b [otis::verify::unseen_draw $::unseen_test::pop 7 11]
    expr {srand(12345)}
    expr {rand()}
    set c [otis::verify::unseen_draw $::unseen_test::pop 7 11]
    list [llength $a] [expr {$a eq $b}] [expr {$a eq $c}]
} -result {7 1 1}

test unseen-draw-2 {the draw leaves Tcl's rand stream alone} -body {
    expr {srand(99)}
    set a [list [expr {rand()}] [expr {rand()}]]
    expr {srand(99)}
    set x [expr {rand()}]
    otis::verify::unseen_draw $::unseen_test::pop 40 3
    expr {[list $x [expr {rand()}]] eq $a}
} -result 1

test unseen-draw-3 {two seeds give different draws (11 and 12; 1 and -1), as sets and not only in order} -body {
    set out {}
    foreach {s t} {11 12 1 -1} {
        set a [otis::verify::unseen_draw $::unseen_test::pop 5 $s]
        set b [otis::verify::unseen_draw $::unseen_test::pop 5 $t]
        lappend out [expr {[lsort $a] ne [lsort $b]}]
    }
    set out
} -result {1 1}

test unseen-draw-4 {the default seed's draw of 5 from the real population} -body {
    otis::verify::unseen_draw $::unseen_test::pop 5 ""
} -result {{cell SDFLx2_ASAP7_75t_R state {CLK 0 D 1 SE 0 SI 0 QN 1} corner tt} {cell DHLx3_ASAP7_75t_R state {CLK 1 D 0 Q 0} corner tt} {cell SDFHx1_ASAP7_75t_R state {CLK 0 D 0 SE 0 SI 1 QN 0} corner tt} {cell DHLx1_ASAP7_75t_R state {CLK 0 D 1 Q 1} corner tt} {cell SDFHx3_ASAP7_75t_SL state {CLK 1 D 0 SE 0 SI 1 QN 1} corner tt}}

test unseen-draw-5 {N = the population's size draws every point once; N = 40 draws 40 distinct points of it} -body {
    set pop $::unseen_test::pop
    set all [otis::verify::unseen_draw $pop [llength $pop] 4]
    set forty [otis::verify::unseen_draw $pop 40 4]
    set inpop [llength [lmap p $forty {if {$p in $pop} {set p} else continue}]]
    list [expr {[lsort $all] eq [lsort $pop]}] [expr {$all ne $pop}] \
        [llength [lsort -unique $forty]] $inpop [expr {[lrange $all 0 39] eq $forty}]
} -result {1 1 40 40 1}

test unseen-draw-6 {one integer written as 11, +11 or 011 is one seed} -body {
    set a [otis::verify::unseen_draw $::unseen_test::pop 5 11]
    list [expr {$a eq [otis::verify::unseen_draw $::unseen_test::pop 5 +11]}] \
        [expr {$a eq [otis::verify::unseen_draw $::unseen_test::pop 5 011]}]
} -result {1 1}

# --- bad values: each its numbered error -----------------------------------------

set i 0
foreach {n seed want} [list \
        0 1 {OTIS USAGE 85} \
        -1 1 {OTIS USAGE 85} \
        2.5 1 {OTIS USAGE 85} \
        abc 1 {OTIS USAGE 85} \
        1489 1 {OTIS USAGE 86} \
        1 x {OTIS USAGE 87} \
        1 2.5 {OTIS USAGE 87} \
        1 1e3 {OTIS USAGE 87}] {
    test unseen-err-[incr i] "N '$n' with seed '$seed': $want" -body {
        ::otis_test::code {otis::verify::unseen_draw $::unseen_test::pop $n $seed}
    } -result $want
}

test unseen-err-pop {an empty population, a point that is not a {cell state corner} dict, a point twice: OTIS-88} -body {
    set p [lindex $::unseen_test::pop 0]
    list [::otis_test::code {otis::verify::unseen_draw {} 1 1}] \
        [::otis_test::code {otis::verify::unseen_draw [list $p {cell X state {}}] 1 1}] \
        [::otis_test::code {otis::verify::unseen_draw [list $p [lindex $::unseen_test::pop 1] $p] 1 1}]
} -result {{OTIS GATE 88} {OTIS GATE 88} {OTIS GATE 88}}

test unseen-err-cmd {through otis::verify: -unseen 0, -unseen 1489 (one past the 1488 points), -seed abc} -body {
    list [::otis_test::code {otis::verify -unseen 0}] \
        [::otis_test::code {otis::verify -unseen 1489}] \
        [::otis_test::code {otis::verify -unseen 3 -seed abc}]
} -result {{OTIS USAGE 85} {OTIS USAGE 86} {OTIS USAGE 87}}

test unseen-err-seed-alone {otis::verify -seed 3 without -unseen: OTIS-70} -body {
    ::otis_test::code {otis::verify -seed 3}
} -result {OTIS USAGE 70}

test unseen-err-lib {otis::verify -unseen 3 -lib FILE: OTIS-108 (-unseen judges predict's values, not a Liberty)} -body {
    ::otis_test::code {otis::verify -unseen 3 -lib nokit.lib}
} -result {OTIS USAGE 108}

test unseen-err-corner {a built corner that ::otis::kit::corners does not know: OTIS-89, before any run} -setup {
    set keep $::otis::verify::unseen_corners
    set ::otis::verify::unseen_corners {tt zz}
    set runs $::otis::decks::runs
} -body {
    list [::otis_test::code {otis::verify -unseen 384}] [expr {$::otis::decks::runs - $runs}]
} -cleanup {
    set ::otis::verify::unseen_corners $keep
} -result {{OTIS GATE 89} 0}

# --- the judging (S4.1), without SPICE -----------------------------------------

test unseen-judge-err {no points to judge, or one point twice (same cell, state and corner): OTIS-88} -body {
    set p [lindex [::unseen_test::three] 0]
    list [::otis_test::code {otis::verify::unseen_judge {}}] \
        [::otis_test::code {otis::verify::unseen_judge [list $p $p]}]
} -result {{OTIS GATE 88} {OTIS GATE 88}}

test unseen-judge-pass {three points within the limit: pass, no miss, in the order given} -body {
    set j [otis::verify::unseen_judge [::unseen_test::three]]
    list [dict get $j verdict] [dict get $j misses] [lmap p [dict get $j points] {dict get $p ok}] \
        [lmap p [dict get $j points] {dict get $p cell}]
} -result {pass 0 {1 1 1} {DFFHQNx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L}}

# One point just past the limit (or just inside it), the other two
# passing: point 0 (direct 1000 pW) by the relative term, 5% = 50 pW;
# point 1 (direct 10 pW) by the absolute term, 1 pW (its relative error
# 9.5% passes only by that term).  Each case is also run with the points
# in the reverse order, so the touched point is first and last.
set i 0
foreach {what idx surr want} {
    rel-above-out 0 1050.5 {fail 1}
    rel-above-in  0 1049.5 {pass 0}
    rel-below-out 0  949.5 {fail 1}
    rel-below-in  0  950.5 {pass 0}
    abs-above-out 1  11.05 {fail 1}
    abs-above-in  1  10.95 {pass 0}
    abs-below-out 1   8.95 {fail 1}
    abs-below-in  1   9.05 {pass 0}
} {
    test unseen-judge-$what "S4.1 on the drawn points: one point at $surr pW against [lindex {1000 10} $idx] pW direct, the rest passing: [lindex $want 0], in both orders" -body {
        set pts [::unseen_test::three]
        lset pts $idx [dict replace [lindex $pts $idx] surrogate $surr]
        set out {}
        foreach order [list $pts [lreverse $pts]] {
            set j [otis::verify::unseen_judge $order]
            set bad [lmap p [dict get $j points] {if {[dict get $p ok]} continue; dict get $p surrogate}]
            lappend out [list [dict get $j verdict] [dict get $j misses] $bad]
        }
        set out
    } -result [list [list {*}$want [expr {[lindex $want 1] ? $surr : ""}]] [list {*}$want [expr {[lindex $want 1] ? $surr : ""}]]]
}

test unseen-judge-corners {the same cell and state drawn at two corners are two points; a miss at one fails the verdict} -body {
    set D $::unseen_test::D1
    set pts [list [::unseen_test::pt $D 0 1 0 100.0 100.0 tt] [::unseen_test::pt $D 0 1 0 120.0 100.0 ss] \
        [::unseen_test::pt $D 1 1 0 50.0 50.5 ss]]
    set j [otis::verify::unseen_judge $pts]
    list [dict get $j verdict] [lmap p [dict get $j points] {list [dict get $p corner] [dict get $p ok]}]
} -result {fail {{tt 1} {ss 0} {ss 1}}}

# The worst is the relative error of greatest magnitude, signed; a
# least-for-greatest swap gives +3% or +1% here instead.
test unseen-worst {the worst of +3% and -4%, and of +1% and +4%, in both orders} -body {
    set D $::unseen_test::D1
    set out {}
    foreach {a b} {103.0 96.0 101.0 104.0} {
        set pts [list [::unseen_test::pt $D 0 0 0 $a 100.0] [::unseen_test::pt $D 1 0 0 $b 100.0]]
        foreach order [list $pts [lreverse $pts]] {
            set j [otis::verify::unseen_judge $order]
            set w [dict get $j worst]
            set wp [lindex [dict get $j points] [dict get $w index]]
            lappend out [format %.4f [dict get $w value]] [dict get $wp surrogate]
        }
    }
    set out
} -result {-0.0400 96.0 -0.0400 96.0 0.0400 104.0 0.0400 104.0}

test unseen-lines {the printed lines: one a point with ok or MISS, the worst point, the verdict, the seed and N} -body {
    set pts [::unseen_test::three]
    lset pts 2 [dict replace [lindex $pts 2] surrogate 189.0]
    set text [join [otis::verify::unseen_lines [otis::verify::unseen_judge $pts] 11 3 192] \n]
    set lines [::unseen_test::point_lines $text]
    list [llength $lines] [lmap l $lines {lindex $l end}] [lindex $lines 2 5] \
        [regexp -line {^S4\.1 worst error -5\.50% \(DFFLQNx1_ASAP7_75t_L \(!CLK \* !D \* QN\) at tt: surrogate 189\.000 pW, direct 200\.000 pW\)$} $text] \
        [regexp -line {^S4\.1 verdict \(limit max\(5%, 1 pW\) a point\): 1 miss\(es\) of 3 points; verdict: fail$} $text] \
        [regexp -line {^unseen draw: seed 11, N 3$} $text]
} -result {3 {ok ok MISS} -5.50 1 1 1}

# --- end to end on the real kit --------------------------------------------------

# A small session first; seed 360 draws three points of three classes (a
# flip-flop, a latch, a scan flop), one of them (DFFHQNx2_ASAP7_75t_R,
# CLK !D QN) of a cell the session also has: unseen's surrogate for it is
# the session's prediction.  (Seed 4 did so over the 660 points of the 72
# cells before the scan and set/reset flops; over the 1488 points of the
# 99 cells, of the seeds 1 to 399 only 360 draws such three, 2026-12-17.)
test unseen-e2e {otis::verify -unseen 3 -seed 360 after a small session: 3 point lines (the draw of seed 360), the worst, S4.1 pass, seed and N printed; the session as it was} -setup {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells [list $::unseen_test::D1 $::unseen_test::D2]
    otis::learn -stacks {1 2 3}
    otis::predict -states all
    set before [::unseen_test::session]
} -body {
    lassign [::otis_test::capture {otis::verify -unseen 3 -seed 360}] r out
    set lines [::unseen_test::point_lines $out]
    set want [otis::verify::unseen_draw $::unseen_test::pop 3 360]
    set same [expr {[lmap l $lines {lrange $l 0 2}] eq [lmap p $want {
        list [dict get $p cell] [otis::liberty::when_of [dict keys [dict get $p state]] [dict get $p state]] [dict get $p corner]}]}]
    # The session's prediction of the point of D2.
    set mine ""
    foreach p [dict get $r points] {
        if {[dict get $p cell] ne $::unseen_test::D2} continue
        foreach s [dict get $::otis::predicted $::unseen_test::D2 states] {
            if {[dict get $s pins] eq [dict get $p state]} {
                set mine [expr {abs([dict get $p surrogate] - [dict get $s power]) <= 1e-9 * abs([dict get $s power])}]
            }
        }
    }
    list [llength $lines] $same $mine \
        [regexp -line {^S4\.1 worst error [-+][0-9.]+% \(\S+ \([^)]*\) at tt: } $out] \
        [regexp -line {^S4\.1 verdict \(limit max\(5%, 1 pW\) a point\): 0 miss\(es\) of 3 points; verdict: pass$} $out] \
        [regexp -line {^unseen draw: seed 360, N 3$} $out] \
        [dict get $r seed] [dict get $r n] [dict get $r verdict] [llength [dict get $r points]] \
        [expr {[::unseen_test::session] eq $before}]
} -result {3 1 1 1 1 1 360 3 pass 3 1}

test unseen-e2e-fail {a flow step that fails (an invalid watchdog: decks::run refuses, OTIS-106) raises its error, and the session is as it was} -setup {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells [list $::unseen_test::D1]
    set before [::unseen_test::session]
    set keep $::otis::decks::watchdog_s
    set ::otis::decks::watchdog_s nope
} -body {
    set code [::otis_test::code {::otis_test::capture {otis::verify -unseen 3 -seed 11}}]
    list $code [expr {[::unseen_test::session] eq $before}]
} -cleanup {
    set ::otis::decks::watchdog_s $keep
} -result {{OTIS VALUE 106} 1}

# Where the flow's files and decks go: a trace on decks::run (set here,
# in the test) notes the deck cache and the run folder at the first run
# of the flow and stops it there, before any run.
namespace eval ::unseen_test {
    variable seen {}
    proc stop {args} {
        variable seen
        lappend seen [::otis::decks::cache_dir] [::otis::decks::run_dir]
        return -code error -errorcode {UNSEEN_TEST STOP} "stopped by the test before the first run"
    }
}
test unseen-env {the flow's runs use the user's deck cache (OTIS_CACHE; the run folder's cache when it is not set) and the folder unseen of the run folder; both variables put back} -setup {
    set keep $::env(OTIS_CACHE)
    set ::unseen_test::seen {}
    trace add execution ::otis::decks::run enter ::unseen_test::stop
} -body {
    set run [::otis::decks::run_dir]
    set code1 [::otis_test::code {::otis_test::capture {otis::verify -unseen 3 -seed 11}}]
    set after1 $::env(OTIS_CACHE)
    unset ::env(OTIS_CACHE)
    set code2 [::otis_test::code {::otis_test::capture {otis::verify -unseen 3 -seed 11}}]
    list $code1 $code2 [expr {$::unseen_test::seen eq [list [file normalize $keep] [file join $run unseen] \
        [file join $run cache] [file join $run unseen]]}] [expr {$after1 eq $keep}] \
        [info exists ::env(OTIS_CACHE)] [expr {[::otis::decks::run_dir] eq $run}]
} -cleanup {
    trace remove execution ::otis::decks::run enter ::unseen_test::stop
    set ::env(OTIS_CACHE) $keep
} -result {{UNSEEN_TEST STOP} {UNSEEN_TEST STOP} 1 1 0 1}

cleanupTests
