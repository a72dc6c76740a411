# baseline.tcl -- a benchmark (not a test): the plain brute force that
# the OTIS session is measured against (issue 15, item 1).  Every state
# otis writes (otis::netlist::cell_states) of the chosen cells, by
# default the 24 flip-flops of the kit at tt (DFFHQN x1-x3, DFFHQ x4,
# DFFLQN x1-x3, DFFLQ x4 in R, L and SL: 192 states), is characterised
# by an ngspice .op of the kit's subckt, with no OTIS surrogate.
# bench/plain_op.sp is the deck: the kit's subckt text
# (otis::verify::subckt_text), VDD and each input a V source, VSS the
# deck's 0 V, every node but the rails and inputs set by .nodeset to its
# rail from the logic solve (otis::predict::solve_logic; a floating node
# at `float` x VDD, 0 V: see below); the power of a
# state is VDD x (the current delivered by its VDD source + by each of
# its inputs held high).  After the run every logic node (a gate) and
# output must sit within 5% of VDD of its intended rail, or the run is
# an error (a state that fell into its other stable state gives no
# value); a failed run is an error, never a value.
#
# Two methods, both measured by the command line:
#   i   one .op a state: one deck and one ngspice process a state;
#   ii  several states a deck: one instance of the subckt per state, each
#       with its own VDD and input sources and its own nodesets, one .op
#       a deck; the variable `split` cuts the states into decks (one
#       deck a cell, 8 states, by default).
# A control loop with `alter` was not tried: alter changes a source's
# value but not a .nodeset, so the state of the storage nodes could not
# be set a state at a time.
#
# What was measured to choose the settings (2026-12-17, this machine, 8
# processors, other work running beside; the 192 states; `tclsh
# bench/baseline.tcl OPTIONS` from the checkout with TCLLIBPATH=$PWD and
# OTIS_RUN_DIR set; wall: medians of 3 whole child runs at 1 and 8 jobs;
# what a scratch script measured says so):
#   - floating nodes (solve_logic's F): a .nodeset at VDD / 2, as first
#     planned, leaves states in their other stable state: `-reps 1 -jobs
#     1 -methods i -float 0.5` ends with DFFHQNx1_ASAP7_75t_SL (CLK !D
#     QN): QN at 9.5e-6 V (Newton from the nodesets failed; gmin
#     stepping, which starts afresh, found the other state), `-methods
#     ii` with DFFHQNx1_ASAP7_75t_SL (!CLK !D !QN).  A scratch script
#     that ran each state's method-i deck alone counted 8 such states of
#     192 (all SL) at VDD / 2, 43 with no nodeset on floating nodes,
#     none at VDD or at 0 V.  Kept: 0 V (`float` 0.0): `-methods ii
#     -float 0.0`, run twice, 1.264 and 1.269 s at one job, against
#     1.377 and 1.385 s with `-float 1.0`; 0.61 s either way at 8 jobs.
#   - options: ngspice's defaults of reltol, abstol and vntol (1e-3,
#     1e-12 A, 1e-6 V).  With the direct decks' reltol=1e-4 abstol=1e-15
#     vntol=1e-9 (otis/decks/cell_op.sp) the current of a V source at
#     +0.7 V, resolved only to a rounding step of about 0.1 pA
#     (docs/measuring.md), keeps Newton from converging: `-reps 1 -jobs
#     8 -options "reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000
#     itl2=1000 klu"` (floating nodes then at VDD) failed in 8 decks of
#     24 with method ii, and method i held every state but took 2.56 s
#     (0.81 s with the defaults), Newton failing into gmin stepping.  KLU
#     against ngspice's default Sparse (`-options` without klu, 23:20,
#     against the defaults at 23:27): method ii 1.279 against 1.307 s at
#     one job, 0.634 against 0.610 s at 8; method i 2.560 against 2.525
#     s, 0.812 against 0.825 s: no difference beyond the spread of the
#     runs; KLU kept, as in the direct decks. itl1 = itl2 = 1000, one
#     pass of each stepping method and the pseudo-transient operating
#     point switched off (`optran 1 1 1 0 1n 0`), as cell_op.sp: bounded
#     by count.
#   - split of method ii (`-methods ii -split N`, 23:20): one deck a
#     cell (8 states, 23:27) 1.279 s at one job, 0.634 s at 8; 2 states
#     a deck 1.832 and 0.695 s; 4: 1.434 and 0.631 s; 16: 1.321 and
#     0.638 s.  All 192 in one deck (`-split jobs` at one job): Newton
#     failed, and dynamic gmin stepping, after 400 s of ngspice, left
#     DFFHQNx1_ASAP7_75t_R (!CLK !D !QN) in its other state; with
#     floating nodes at VDD, Newton and every stepping method failed in
#     one run, and a second run was stopped after 441 s, still
#     stepping.  Kept: a cell a deck.
#   - runner: "thin" (Thin below: at most JOBS ngspice at a time, each
#     deck written while earlier ones run; no cache) against "otis"
#     (otis::decks::run: the deck cache, setsid and stdbuf, copies into
#     the cache; `-runner otis`; both at 23:35): method ii 1.254 against
#     1.399 s at one job, 0.610 against 0.681 s at 8; method i 2.598
#     against 2.924 s, 0.798 against 0.961 s.  Kept: thin.  Both judge a
#     run alike: its exit status, its out.txt, otis::decks::log_failure
#     on its log.
#   - method (`tclsh bench/baseline.tcl`, 23:35): ii, 24 ngspice runs,
#     1.254 s at one job and 0.610 s at 8, against i, 192 runs, 2.598 s
#     and 0.798 s.  Kept: ii.  Of ii's 1.254 s at one job, 0.38 to 0.41 s
#     are the setup (tclsh, package require otis, otis::corner,
#     otis::cells), 0.83 s ngspice; at 8 jobs 0.20 s ngspice.  Peak
#     memory 46,652 to 47,008 KiB (45.6 to 45.9 MiB) in every run (the
#     tclsh).  Worst disagreement with the direct runs:
#     DFFHQNx1_ASAP7_75t_R (CLK=0 D=0 QN=1), 161.96 pW (method i)
#     against 163.16 pW, -0.74%, 0.148 of its limit.
#
# Command line (from the checkout):
#   TCLLIBPATH=$PWD tclsh bench/baseline.tcl ?-reps N? ?-jobs "1 8"?
#       ?-methods "i ii"? ?-cells LIST? ?-runner thin|otis?
#       ?-split cell|all|jobs|N? ?-options OPTS? ?-float F?
# runs each method with each number of jobs N times (3; jobs 1 and the
# number of processors), each run a child tclsh under /usr/bin/time -v
# with OTIS_JOBS = jobs and an empty deck cache of its own; checks every
# state's power of every run against otis::verify's direct runs
# (direct_all VDD, in a child, run or read from the deck cache of
# OTIS_CACHE or OTIS_RUN_DIR) within max(5%, 1 pW), a state that
# disagrees ending the bench with an error naming it; and prints each
# run, the medians, the method it keeps (the faster) and the worst
# disagreement.
#
# Called from another script (bench/side_by_side.tcl):
#   source bench/baseline.tcl
#   ::bench::baseline::run CELLS JOBS ?-method i|ii? ?-runner thin|otis?
#       ?-direct DICT? ?-dir DIR?
# returns dict {wall_s runs states powers peak_kib method jobs runner
# worst decks_ms run_ms read_ms setup_ms dir} of one timed child run
# (method by default the variable `kept`), checked against the direct
# runs (DICT cell -> state key -> pW, or direct_all VDD in a child).
#
# Wall time: the child's whole process (tclsh start, package require
# otis, otis::corner, otis::cells, writing decks, ngspice, reading),
# timed by the caller; setup_ms is the part up to the cells chosen.
# Peak memory: the "Maximum resident set size" of /usr/bin/time -v for
# the child: the peak RSS of the largest single process of its tree
# (the tclsh, about 45.7 MiB with otis loaded and 24 cells chosen; one
# ngspice of a deck of 8 states about 15 MiB), not the sum over ngspice
# runs that overlap when jobs > 1.
#
# Errors are Tcl errors with -errorcode {BENCH BASELINE} and a message
# starting "baseline:" (no OTIS numbers: this is not part of the
# package).

namespace eval ::bench::baseline {
    # when this script started (a child reports its setup from here)
    variable t_start [clock milliseconds]
    variable here [file dirname [file normalize [info script]]]
    variable repo [file dirname $here]
    # The method kept (the faster, measured: see the command line's
    # output) and the runner.
    variable kept ii
    variable runner thin
    # Method ii: how states are cut into decks: "cell" (one deck a cell),
    # "all" (one deck) or "jobs" (as many decks as jobs, of equal size).
    variable split cell
    # ngspice options of every deck.
    variable options "reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=1000 itl2=1000 klu"
    # The .nodeset of a floating node (solve_logic's F), as a fraction
    # of VDD.
    variable float 0.0
}
if {[lsearch -exact $::auto_path $::bench::baseline::repo] < 0} {
    set ::auto_path [linsert $::auto_path 0 $::bench::baseline::repo]
}
package require otis

proc ::bench::baseline::Fail {msg} {
    return -code error -level 2 -errorcode {BENCH BASELINE} "baseline: $msg"
}

# The default cells: the kit's flip-flops of the classes DFFHQN, DFFHQ,
# DFFLQN and DFFLQ (24).
proc ::bench::baseline::flops {} {
    return [lsearch -all -inline -regexp [::otis::netlist::kit_built] {^DFF[HL]Q}]
}

# A state's label: "CLK !D QN".
proc ::bench::baseline::label {state} {
    return [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] " "]
}

# The items of CELLS (chosen in the session, otis::cells): one per state
# otis writes (otis::netlist::cell_states), each {cell state}.
proc ::bench::baseline::items {cells} {
    set out {}
    foreach cell $cells {
        if {![dict exists $::otis::cells $cell]} {
            Fail "cell $cell is not chosen in this session (otis::cells)"
        }
        set rec [dict get $::otis::cells $cell]
        foreach state [::otis::netlist::cell_states [dict get $rec function]] {
            lappend out [list $cell $state]
        }
    }
    return $out
}

# The kit's subckt text of CELL (otis::verify::subckt_text), read once
# a cell in this interpreter (it reads the kit's netlist file each call).
proc ::bench::baseline::Subckt {cell flavour} {
    variable subckt_memo
    if {![info exists subckt_memo($cell)]} {
        set subckt_memo($cell) [::otis::verify::subckt_text $cell $flavour]
    }
    return $subckt_memo($cell)
}

# The deck of ITEMS (a list of {cell state}), titled TITLE.  Returns
# {text reads}: reads has one entry per item, {cell state vdd highs
# watch}: vdd the vector of its VDD source's current, highs those of its
# inputs held high, watch a list of {vector node intended} of its logic
# nodes and outputs (checked at their rails after the run).
proc ::bench::baseline::deck {items title} {
    variable here
    variable options
    set corner [::otis::kit::corner]
    set vdd [dict get $corner vdd]
    variable float
    set fv [format %.12g [expr {$float * $vdd}]]
    set subckts [dict create]
    set inst {}
    set nodesets {}
    set vectors {}
    set reads {}
    set k 0
    foreach item $items {
        lassign $item cell state
        set rec [dict get $::otis::cells $cell]
        set fn [dict get $rec function]
        set pins [dict get $fn pins]
        if {![dict exists $subckts $cell]} {
            dict set subckts $cell [Subckt $cell [dict get $rec flavour]]
        }
        set nodes [::otis::predict::solve_logic $rec $state]
        set nets [lmap p [dict get $rec pins] {
            expr {$p eq "VSS" ? "0" : "${p}_$k"}
        }]
        lappend inst "* $k: $cell ([label $state])" "x$k $nets $cell" "vvdd_$k VDD_$k 0 $vdd"
        set highs {}
        foreach {pin dir} $pins {
            if {$dir ne "input"} continue
            set v [dict get $state $pin]
            lappend inst "vin_${k}_$pin ${pin}_$k 0 [expr {$v ? $vdd : 0}]"
            if {$v} {lappend highs "i(vin_${k}_$pin)"}
        }
        set gates {}
        foreach dev [dict get $rec devices] {lappend gates [dict get $dev g]}
        set ns {}
        set watch {}
        dict for {node val} $nodes {
            if {$node in {VDD VSS _weak}} continue
            if {[dict exists $pins $node]} {
                if {[dict get $pins $node] eq "input"} continue
                set vname "v(${node}_$k)"
            } else {
                set vname "v(x$k.$node)"
            }
            if {$val eq "F"} {
                lappend ns "$vname=$fv"
                continue
            }
            lappend ns "$vname=[expr {$val ? $vdd : 0}]"
            if {$node in $gates || [dict exists $pins $node]} {
                lappend watch [list $vname $node $val]
            }
        }
        lappend nodesets ".nodeset [join $ns " "]"
        lappend vectors "i(vvdd_$k)" {*}$highs {*}[lmap w $watch {lindex $w 0}]
        lappend reads [list $cell $state "i(vvdd_$k)" $highs $watch]
        incr k
    }
    # print, 40 vectors a line (the first line writes out.txt, the
    # others append to it).
    set prints {}
    for {set i 0} {$i < [llength $vectors]} {incr i 40} {
        lappend prints "print [join [lrange $vectors $i [expr {$i + 39}]] " "] [expr {$i ? ">>" : ">"}] out.txt"
    }
    variable template
    if {![info exists template]} {
        set f [open [file join $here plain_op.sp]]
        set template [read $f]
        close $f
    }
    set text [string map [list @TITLE@ $title @CARD@ [dict get $corner models] \
        @TEMP@ [dict get $corner temp] @OPTIONS@ $options \
        @SUBCKTS@ [join [dict values $subckts] \n] @INSTANCES@ [join $inst \n] \
        @NODESETS@ [join $nodesets \n] @OSDI@ [::otis::kit::osdi] \
        @PRINTS@ [join $prints \n]] $template]
    if {[regexp {@[A-Z0-9_]+@} $text field]} {
        Fail "bench/plain_op.sp: field $field not filled"
    }
    return [list $text $reads]
}

# The states of ITEMS cut into decks by METHOD (i: one a deck; ii: by
# the variable `split`, with JOBS decks for "jobs"): a list of lists of
# items.
proc ::bench::baseline::groups {items method {jobs 1}} {
    variable split
    set groups {}
    switch -- $method {
        i {
            foreach item $items {lappend groups [list $item]}
        }
        ii {
            switch -- $split {
                cell {
                    set by [dict create]
                    foreach item $items {dict lappend by [lindex $item 0] $item}
                    set groups [dict values $by]
                }
                all {set groups [list $items]}
                jobs {
                    set n [expr {min($jobs, [llength $items])}]
                    set size [expr {([llength $items] + $n - 1) / $n}]
                    for {set i 0} {$i < [llength $items]} {incr i $size} {
                        lappend groups [lrange $items $i [expr {$i + $size - 1}]]
                    }
                }
                default {
                    if {![string is integer -strict $split] || $split < 1} {
                        Fail "split '$split' is not cell, all, jobs or a number of states"
                    }
                    for {set i 0} {$i < [llength $items]} {incr i $split} {
                        lappend groups [lrange $items $i [expr {$i + $split - 1}]]
                    }
                }
            }
        }
        default {Fail "method '$method' is not i or ii"}
    }
    return $groups
}

# The deck of the items of GROUP, titled by what it holds: {text reads}.
proc ::bench::baseline::group_deck {g} {
    set cells [lsort -unique [lmap it $g {lindex $it 0}]]
    if {[llength $g] == 1} {
        set title "[lindex $g 0 0] ([label [lindex $g 0 1]])"
    } else {
        set title "[llength $g] states of [join $cells {, }]"
    }
    return [deck $g $title]
}

# The decks of ITEMS by METHOD (groups): a list of {text reads}.
proc ::bench::baseline::decks {items method {jobs 1}} {
    return [lmap g [groups $items $method $jobs] {group_deck $g}]
}

# Read a deck's out.txt TEXT for its READS (as `deck`).  Returns a list
# of powers in pW, one per read.  A vector missing or not a number, or a
# watched node more than 5% of VDD off its intended rail, is an error.
proc ::bench::baseline::read_out {text reads what} {
    set vdd [dict get [::otis::kit::corner] vdd]
    set val [dict create]
    foreach {- name x} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)\s*$} $text] {
        dict set val [string tolower $name] $x
    }
    set out {}
    foreach r $reads {
        lassign $r cell state ivdd highs watch
        foreach v [list $ivdd {*}$highs {*}[lmap w $watch {lindex $w 0}]] {
            if {![dict exists $val [string tolower $v]]} {
                Fail "$what: no value of $v ($cell, [label $state])"
            }
            set x [dict get $val [string tolower $v]]
            if {![string is double -strict $x] || [string match -nocase *nan* $x]} {
                Fail "$what: $v = '$x' is not a number ($cell, [label $state])"
            }
        }
        foreach w $watch {
            lassign $w v node intended
            set want [expr {$intended ? $vdd : 0.0}]
            set got [dict get $val [string tolower $v]]
            if {abs($got - $want) > 0.05 * $vdd} {
                Fail "$what: $cell ([label $state]): node $node at $got V, not at its intended rail $want V"
            }
        }
        set i [expr {-[dict get $val [string tolower $ivdd]]}]
        foreach h $highs {set i [expr {$i - [dict get $val [string tolower $h]]}]}
        lappend out [expr {$vdd * $i * 1e12}]
    }
    return $out
}

# Run the deck texts TEXTS with at most JOBS at a time through RUNNER.
# Returns the text of each deck's out.txt, in order.  A run that fails
# is an error.
proc ::bench::baseline::run_decks {texts jobs runner} {
    switch -- $runner {
        otis {
            set save [array get ::env OTIS_JOBS]
            set ::env(OTIS_JOBS) $jobs
            try {
                set dirs [::otis::decks::run $texts]
            } finally {
                if {$save eq ""} {unset ::env(OTIS_JOBS)} else {array set ::env $save}
            }
            return [lmap d $dirs {
                set f [open [file join $d out.txt]]
                set t [read $f]
                close $f
                set t
            }]
        }
        thin {return [Thin [llength $texts] [list lindex $texts] $jobs]}
        default {Fail "runner '$runner' is not otis or thin"}
    }
}

# The thin runner: N decks, the text of deck I given by `{*}PRODUCE I`,
# each written when a run is about to start or while others run (so
# that writing decks overlaps the runs), in a folder of its own under
# the run folder's work/; `ngspice -b deck.sp` with its output and error
# to a log, at most JOBS at a time, one thread each.  A run fails on a
# non-zero status, no out.txt, or a line of its log that
# otis::decks::log_failure takes for a failure; every failure is an
# error.  The folders are deleted after a run that did not fail.
# Returns the text of each deck's out.txt, in order.
proc ::bench::baseline::Thin {n produce jobs} {
    variable thin_done
    if {[auto_execok ngspice] eq ""} {Fail "ngspice is not on PATH"}
    set work [file join [::otis::decks::run_dir] work baseline-[pid]]
    file delete -force $work
    file mkdir $work
    set next 0
    set texts {}
    set running 0
    set outs [lrepeat $n ""]
    set failed {}
    set thin_done {}
    set save [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    try {
        while {$next < $n || $running} {
            while {$next < $n && $running < $jobs} {
                if {[llength $texts] == $next} {lappend texts [{*}$produce $next]}
                set d [file join $work $next]
                file mkdir $d
                set f [open [file join $d deck.sp] w]
                puts -nonewline $f [lindex $texts $next]
                close $f
                cd $d
                set chan [open [list |ngspice -b deck.sp 2>@1] r]
                cd $here
                fconfigure $chan -blocking 0
                set ::bench::baseline::thin_log($next) ""
                fileevent $chan readable [list ::bench::baseline::ThinRead $chan $next]
                incr next
                incr running
            }
            # the next deck, written while the runs go on
            if {$next < $n && [llength $texts] == $next && [llength $thin_done] == 0} {
                lappend texts [{*}$produce $next]
            }
            if {[llength $thin_done] == 0} {vwait ::bench::baseline::thin_done}
            foreach done $thin_done {
                lassign $done i status
                incr running -1
                set d [file join $work $i]
                set log $::bench::baseline::thin_log($i)
                unset ::bench::baseline::thin_log($i)
                set title [string trim [lindex [split [lindex $texts $i] \n] 0] "* "]
                set bad ""
                if {$status ne "0"} {
                    set bad "ngspice exited with status $status"
                } elseif {![file isfile [file join $d out.txt]]} {
                    set bad "ngspice wrote no out.txt"
                } elseif {[set line [::otis::decks::log_failure $log]] ne ""} {
                    set bad "ngspice log: $line"
                }
                if {$bad ne ""} {
                    set f [open [file join $d log] w]
                    puts -nonewline $f $log
                    close $f
                    lappend failed "deck '$title': $bad (deck and log in $d)"
                    continue
                }
                set f [open [file join $d out.txt]]
                lset outs $i [read $f]
                close $f
                file delete -force $d
            }
            set thin_done {}
        }
    } finally {
        cd $here
        if {$save eq ""} {unset ::env(OMP_NUM_THREADS)} else {array set ::env $save}
    }
    if {[llength $failed]} {
        Fail "[llength $failed] ngspice run(s) failed; first: [lindex $failed 0]"
    }
    file delete -force $work
    return $outs
}
proc ::bench::baseline::ThinRead {chan i} {
    append ::bench::baseline::thin_log($i) [read $chan]
    if {![eof $chan]} return
    lappend ::bench::baseline::thin_done [list $i [::otis::decks::close_status $chan]]
}

# Characterise CELLS (chosen in this session at the set corner) by
# METHOD with JOBS runs at a time through RUNNER.  Returns dict {runs
# states powers decks_ms run_ms read_ms}: powers a dict cell -> {state
# key -> pW} (keys as otis::verify::key); decks_ms the time spent
# writing decks, run_ms the wall time from the first deck written to the
# last run ended (with the thin runner, decks are written while earlier
# ones run: run_ms holds decks_ms), read_ms reading the results.
proc ::bench::baseline::characterise {cells method jobs {runner ""}} {
    variable produced
    variable produce_us
    if {$runner eq ""} {set runner $::bench::baseline::runner}
    set groups [groups [items $cells] $method $jobs]
    set produced {}
    set produce_us 0
    set t1 [clock milliseconds]
    set runs0 $::otis::decks::runs
    switch -- $runner {
        thin {
            set outs [Thin [llength $groups] [list ::bench::baseline::Produce $groups] $jobs]
        }
        otis {
            set texts {}
            for {set i 0} {$i < [llength $groups]} {incr i} {lappend texts [Produce $groups $i]}
            set outs [run_decks $texts $jobs otis]
        }
        default {Fail "runner '$runner' is not otis or thin"}
    }
    set t2 [clock milliseconds]
    set runs [expr {$runner eq "otis" ? $::otis::decks::runs - $runs0 : [llength $groups]}]
    set powers [dict create]
    set n 0
    foreach d $produced out $outs {
        lassign $d title reads
        foreach r $reads p [read_out $out $reads "deck '$title'"] {
            dict set powers [lindex $r 0] [::otis::verify::key [lindex $r 1]] $p
            incr n
        }
    }
    set t3 [clock milliseconds]
    return [dict create runs $runs states $n powers $powers \
        decks_ms [expr {$produce_us / 1000}] run_ms [expr {$t2 - $t1}] read_ms [expr {$t3 - $t2}]]
}

# The deck of group I of GROUPS (in order: I is the number of decks
# produced so far): its text; its title and reads are kept in
# `produced`.
proc ::bench::baseline::Produce {groups i} {
    variable produced
    variable produce_us
    set t0 [clock microseconds]
    if {$i != [llength $produced]} {Fail "deck $i produced out of order"}
    lassign [group_deck [lindex $groups $i]] text reads
    lappend produced [list [string trim [lindex [split $text \n] 0] "* "] $reads]
    incr produce_us [expr {[clock microseconds] - $t0}]
    return $text
}

# ---- the check against otis::verify's direct runs ----------------------------

# POWERS (dict cell -> key -> pW, from characterise) against DIRECT (the
# same shape, from otis::verify::direct_all VDD): each state within
# max(rel x |direct|, abs) (S4.1's limit, otis::verify's limits: 5%,
# 1 pW).  Every state of either must be in the other.  A state that
# disagrees, or is missing, is an error naming it.  Returns the worst
# state: dict {cell key power direct err_pW rel limit ratio} (ratio:
# |err| / limit).
proc ::bench::baseline::check {powers direct} {
    set rel [dict get $::otis::verify::limits s41_rel]
    set abs [dict get $::otis::verify::limits s41_abs_pW]
    set worst {}
    set n 0
    dict for {cell m} $direct {
        dict for {k d} $m {
            if {![dict exists $powers $cell $k]} {
                Fail "$cell ($k): no power from the baseline"
            }
        }
    }
    dict for {cell m} $powers {
        dict for {k p} $m {
            if {![dict exists $direct $cell $k]} {
                Fail "$cell ($k): no direct power to check the baseline's against"
            }
            set d [dict get $direct $cell $k]
            foreach {who x} [list baseline $p direct $d] {
                if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                    Fail "$cell ($k): the $who power '$x' is not a number"
                }
            }
            set err [expr {$p - $d}]
            set limit [expr {max($rel * abs($d), $abs)}]
            set ratio [expr {abs($err) / $limit}]
            if {$ratio > 1.0} {
                Fail [format "%s (%s): baseline %.6g pW, direct %.6g pW, off by %.3g pW, over the limit max(%g%%, %g pW) = %.3g pW" \
                    $cell $k $p $d $err [expr {100 * $rel}] $abs $limit]
            }
            if {$worst eq "" || $ratio > [dict get $worst ratio]} {
                set worst [dict create cell $cell key $k power $p direct $d err_pW $err \
                    rel [expr {$d != 0 ? $err / $d : 0.0}] limit $limit ratio $ratio]
            }
            incr n
        }
    }
    if {$n == 0} {Fail "no states to check"}
    return $worst
}

# ---- child processes ---------------------------------------------------------------

# The run folder of a call: new, under OTIS_RUN_DIR (else tests/run of
# the checkout).
proc ::bench::baseline::NewDir {} {
    variable repo
    if {[info exists ::env(OTIS_RUN_DIR)]} {
        set base [file normalize $::env(OTIS_RUN_DIR)]
    } else {
        set base [file join $repo tests run]
    }
    set i 0
    while {[file exists [set dir [file join $base bench_baseline_[clock format [clock seconds] -format %Y%m%d_%H%M%S]_[pid]_$i]]]} {
        incr i
    }
    file mkdir $dir
    return $dir
}

# Read a file written by a child: its text.
proc ::bench::baseline::Slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# The direct powers of CELLS at tt: otis::verify::direct_all VDD in a
# child tclsh (the deck cache of the caller's environment: OTIS_CACHE,
# else OTIS_RUN_DIR's cache, so normally read, not run), its messages in
# DIR/direct.log.  Returns dict cell -> key -> pW.
proc ::bench::baseline::direct {cells dir} {
    variable here
    set out [file join $dir direct.txt]
    set log [file join $dir direct.log]
    set cmd [list [info nameofexecutable] [file join $here baseline.tcl] -direct $out {*}$cells]
    if {[catch {exec {*}$cmd >& $log} msg]} {
        Fail "direct runs failed: $msg (log: $log)"
    }
    return [Slurp $out]
}

# One timed run: CELLS by METHOD with JOBS at a time through RUNNER, in
# a child tclsh under /usr/bin/time -v, with OTIS_JOBS=JOBS, an empty
# deck cache of its own (DIR/cache_N) and the run folder DIR/run_N.
# Returns the child's dict {runs states powers decks_ms run_ms read_ms
# setup_ms} with wall_s (the child's whole process, timed here) and
# peak_kib (time's maximum resident set size) added.
proc ::bench::baseline::Timed {cells method jobs runner dir} {
    variable here
    variable serial
    if {![info exists serial]} {set serial 0}
    incr serial
    set run [file join $dir run_$serial]
    set cache [file join $dir cache_$serial]
    if {[file exists $cache]} {Fail "deck cache $cache exists already"}
    file mkdir $run $cache
    set out [file join $run result.txt]
    set tv [file join $run time.txt]
    set log [file join $run child.log]
    set cmd [list /usr/bin/time -v -o $tv env -u TCLLIBPATH OTIS_JOBS=$jobs OTIS_CACHE=$cache OTIS_RUN_DIR=$run \
        [info nameofexecutable] [file join $here baseline.tcl] -child $method $jobs $runner [Settings] $out {*}$cells]
    set t0 [clock microseconds]
    set failed [catch {exec {*}$cmd >& $log} msg]
    set t1 [clock microseconds]
    if {$failed} {
        set last [lindex [split [string trim [Slurp $log]] \n] end]
        Fail "method $method, $jobs job(s): the child failed: $last (log: $log)"
    }
    set r [Slurp $out]
    if {![regexp -line {Maximum resident set size \(kbytes\): ([0-9]+)} [Slurp $tv] -> peak]} {
        Fail "no maximum resident set size in $tv"
    }
    dict set r wall_s [expr {($t1 - $t0) / 1e6}]
    dict set r peak_kib $peak
    file delete -force $cache
    return $r
}

# The settings a child takes from this interpreter: dict {split
# options float}.
proc ::bench::baseline::Settings {} {
    variable split
    variable options
    variable float
    return [dict create split $split options $options float $float]
}

# ---- the callable entry -------------------------------------------------------

# run CELLS JOBS ?-method i|ii? ?-runner thin|otis? ?-direct DICT? ?-dir DIR?
# One timed run of the baseline (Timed) on CELLS at tt with JOBS ngspice
# runs at a time, checked against the direct runs (DICT, cell -> key ->
# pW, when given; else otis::verify::direct_all VDD in a child: direct).
# A state that disagrees is an error.  Returns dict {wall_s runs states
# powers peak_kib method jobs runner worst decks_ms run_ms read_ms
# setup_ms dir}.
proc ::bench::baseline::run {cells jobs args} {
    variable kept
    variable runner
    set o [dict create -method $kept -runner $runner -direct "" -dir ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} {Fail "run: unknown option '$k' (-method -runner -direct -dir)"}
        dict set o $k $v
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {Fail "run: jobs '$jobs' is not a positive integer"}
    set dir [dict get $o -dir]
    if {$dir eq ""} {set dir [NewDir]}
    set d [dict get $o -direct]
    if {$d eq ""} {set d [direct $cells $dir]}
    set r [Timed $cells [dict get $o -method] $jobs [dict get $o -runner] $dir]
    set worst [check [dict get $r powers] $d]
    return [dict merge $r [dict create method [dict get $o -method] jobs $jobs \
        runner [dict get $o -runner] worst $worst dir $dir]]
}

# ---- what the children run ------------------------------------------------------

# -child METHOD JOBS RUNNER SETTINGS OUT CELLS...: characterise CELLS
# at tt with SETTINGS (Settings of the caller) and write the dict {runs
# states powers decks_ms run_ms read_ms setup_ms} to OUT (setup_ms: from
# this script's start to the cells chosen).
proc ::bench::baseline::ChildMain {argv t_start} {
    set cells [lassign $argv - method jobs runner settings out]
    dict for {k v} $settings {
        if {$k ni {split options float}} {Fail "unknown setting '$k'"}
        set ::bench::baseline::$k $v
    }
    ::otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    set confirmed [::otis::cells $cells]
    if {$confirmed ne $cells} {Fail "cells confirmed: $confirmed (asked: $cells)"}
    set t0 [clock milliseconds]
    set r [characterise $cells $method $jobs $runner]
    if {$runner eq "otis" && [dict get $r runs] == 0} {Fail "no ngspice run: the deck cache was not empty"}
    dict set r setup_ms [expr {$t0 - $t_start}]
    set f [open $out w]
    puts $f $r
    close $f
}

# -direct OUT CELLS...: the direct powers of CELLS at tt (direct_all VDD)
# as dict cell -> key -> pW, written to OUT.
proc ::bench::baseline::DirectMain {argv} {
    set cells [lassign $argv - out]
    ::otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    set confirmed [::otis::cells $cells]
    if {$confirmed ne $cells} {Fail "cells confirmed: $confirmed (asked: $cells)"}
    set d [dict create]
    dict for {cell items} [::otis::verify::direct_all VDD] {
        foreach item $items {
            lassign $item state r
            dict set d $cell [::otis::verify::key $state] [dict get $r power]
        }
    }
    puts "direct: $::otis::decks::runs ngspice run(s) made"
    set f [open $out w]
    puts $f $d
    close $f
}

# ---- the command line -----------------------------------------------------------

proc ::bench::baseline::Median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n % 2} {return [lindex $s [expr {$n / 2}]]}
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

proc ::bench::baseline::Main {argv} {
    variable kept
    variable runner
    variable split
    variable options
    variable float
    set nproc 2
    catch {set nproc [exec nproc]}
    set o [dict create -reps 3 -jobs [list 1 $nproc] -methods {i ii} -cells [flops] -runner $runner \
        -split $split -options $options -float $float]
    foreach {k v} $argv {
        if {![dict exists $o $k]} {Fail "unknown option '$k' (-reps -jobs -methods -cells -runner -split -options -float)"}
        dict set o $k $v
    }
    foreach k {split options float} {set $k [dict get $o -$k]}
    set cells [dict get $o -cells]
    set dir [NewDir]
    set commit "(not a git checkout)"
    catch {set commit [exec git -C $::bench::baseline::repo rev-parse --short HEAD]}
    catch {if {[exec git -C $::bench::baseline::repo status --porcelain --untracked-files=no] ne ""} {append commit " (with changes not committed)"}}
    puts "OTIS baseline benchmark: plain ngspice .op of every state, no surrogate"
    puts "  commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}], $nproc processors; folder $dir"
    puts "  [llength $cells] cells at tt (7nm_TT.pm, 0.7 V, 25 C); runner [dict get $o -runner]; method ii cut: $split; options: $options; floating nodes' nodeset at $float x VDD"
    flush stdout
    set t0 [clock milliseconds]
    set d [direct $cells $dir]
    set n 0
    dict for {c m} $d {incr n [dict size $m]}
    puts "  direct runs (otis::verify::direct_all VDD): $n states, [lindex [regexp -inline {([0-9]+) ngspice run} [Slurp [file join $dir direct.log]]] 1] ngspice run(s) made, [expr {([clock milliseconds] - $t0) / 1000.0}] s (not timed: the reference)"
    puts "  each run: a child tclsh under /usr/bin/time -v, an empty deck cache; wall: the child's whole process; peak: time's maximum resident set size (the largest single process of the child's tree)"
    flush stdout
    set res [dict create]
    for {set rep 1} {$rep <= [dict get $o -reps]} {incr rep} {
        foreach jobs [dict get $o -jobs] {
            foreach method [dict get $o -methods] {
                set r [run $cells $jobs -method $method -runner [dict get $o -runner] -direct $d -dir $dir]
                dict lappend res [list $method $jobs] $r
                set w [dict get $r worst]
                puts [format "  run %d: method %-2s %d job(s): %.3f s, %d ngspice runs, %d states, peak %d KiB (setup %d ms, decks %d ms, ngspice %d ms, read %d ms); worst %s (%s) %.4g pW against %.4g pW, %.3g of its limit" \
                    $rep $method $jobs [dict get $r wall_s] [dict get $r runs] [dict get $r states] [dict get $r peak_kib] \
                    [dict get $r setup_ms] [dict get $r decks_ms] [dict get $r run_ms] [dict get $r read_ms] \
                    [dict get $w cell] [dict get $w key] [dict get $w power] [dict get $w direct] [dict get $w ratio]]
                flush stdout
            }
        }
    }
    puts ""
    puts "Medians of [dict get $o -reps] run(s) (range in brackets)"
    puts [format "  %-7s %5s %13s %22s %14s %12s" method jobs "ngspice runs" "wall s" "peak KiB" "ngspice s"]
    set med [dict create]
    set worst {}
    foreach jobs [dict get $o -jobs] {
        foreach method [dict get $o -methods] {
            set rs [dict get $res [list $method $jobs]]
            set walls [lmap r $rs {dict get $r wall_s}]
            set peaks [lmap r $rs {dict get $r peak_kib}]
            set ng [lmap r $rs {expr {[dict get $r run_ms] / 1000.0}}]
            dict set med $method $jobs [Median $walls]
            puts [format "  %-7s %5d %13d %8.3f \[%.3f-%.3f\] %8d \[%d-%d\] %12.3f" $method $jobs [dict get [lindex $rs 0] runs] \
                [Median $walls] [tcl::mathfunc::min {*}$walls] [tcl::mathfunc::max {*}$walls] \
                [expr {int([Median $peaks])}] [tcl::mathfunc::min {*}$peaks] [tcl::mathfunc::max {*}$peaks] [Median $ng]]
            foreach r $rs {
                if {$worst eq "" || [dict get $r worst ratio] > [dict get $worst ratio]} {set worst [dict get $r worst]}
            }
        }
    }
    set methods [dict get $o -methods]
    if {[llength $methods] == 2} {
        set verdicts {}
        foreach jobs [dict get $o -jobs] {
            set a [dict get $med [lindex $methods 0] $jobs]
            set b [dict get $med [lindex $methods 1] $jobs]
            lappend verdicts $jobs [expr {$a <= $b ? [lindex $methods 0] : [lindex $methods 1]}]
        }
        set faster [lsort -unique [dict values $verdicts]]
        if {[llength $faster] == 1} {
            set keep $faster
            puts "  kept: method $keep, the faster at [join [dict keys $verdicts] { and }] job(s)"
        } else {
            set keep [dict get $verdicts [lindex [dict get $o -jobs] 0]]
            puts "  kept: method $keep, the faster at [lindex [dict get $o -jobs] 0] job(s) ([join [lmap {j m} $verdicts {string cat "$m at $j"}] {, }])"
        }
        if {$keep ne $kept} {
            puts "  NOTE: bench/baseline.tcl's variable kept is $kept, not $keep: ::bench::baseline::run takes $kept unless told"
        }
    }
    puts [format "  worst disagreement with the direct runs over all runs: %s (%s): %.6g pW against %.6g pW, %+.3g pW (%+.3g%%), %.3g of the limit %.3g pW" \
        [dict get $worst cell] [dict get $worst key] [dict get $worst power] [dict get $worst direct] \
        [dict get $worst err_pW] [expr {100 * [dict get $worst rel]}] [dict get $worst ratio] [dict get $worst limit]]
    puts "  (logs kept in $dir; deck caches deleted)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $::argv 0] {
            -child {::bench::baseline::ChildMain $::argv $::bench::baseline::t_start}
            -direct {::bench::baseline::DirectMain $::argv}
            default {::bench::baseline::Main $::argv}
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
