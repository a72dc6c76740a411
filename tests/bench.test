# bench.test -- the baseline of bench/baseline.tcl (a benchmark; nothing
# here is timed): its deck writer, its reader and its check against
# otis::verify's direct runs, on one cell's 8 states.
#   - the decks of both methods (i: one state a deck; ii: the 8 states in
#     one deck) parse: every instance names a subckt of the deck with as
#     many nets as its pins, every source, nodeset and printed vector
#     names a net, node or source that the deck has, each instance has
#     its own VDD and input sources at the state's levels;
#   - each instance's .nodeset values are the logic solve's
#     (otis::predict::solve_logic): every node but the rails and the
#     inputs, at its rail x VDD, a floating node at the bench's `float`
#     x VDD;
#   - one ngspice run of the cell (method ii, one deck) agrees with the
#     direct runs (otis::verify::direct_all VDD) within max(5%, 1 pW) on
#     every state;
#   - the reader's node check (5% of VDD) and the check's limit, each
#     just past and just within on either side, a single state planted
#     while the rest pass, and inputs removed or garbled.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::otis_test::repo bench baseline.tcl]

otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25

namespace eval ::bench_test {
    variable cell DFFHQNx1_ASAP7_75t_R
    otis::cells [list $cell]
    variable rec [dict get $::otis::cells $cell]
    variable items [::bench::baseline::items [list $cell]]
    variable vdd [dict get [otis::kit::corner] vdd]

    # Parse deck TEXT.  Returns dict {problems LIST instances N nodesets
    # DICT}: problems, what does not parse (empty when the deck parses);
    # nodesets, instance number -> {name value ...} (names in lower case).
    proc parse {text} {
        set problems {}
        if {[regexp {@[A-Z0-9_]+@} $text f]} {lappend problems "field $f not filled"}
        set lines [split $text \n]
        set subckts [dict create]
        set nets [dict create 0 1]
        set sources [dict create]
        set inst [dict create]
        set nodesets [dict create]
        set vectors {}
        set includes 0
        set ends 0
        set in ""
        set control 0
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set w [regexp -all -inline {\S+} $line]
            set lw [string tolower $line]
            if {$control} {
                if {$lw eq ".endc"} {set control 0; continue}
                if {[lindex $w 0] eq "print"} {
                    if {[lindex $w end] ne "out.txt" || [lindex $w end-1] ni {> >>}} {
                        lappend problems "print line not writing out.txt: $line"
                    }
                    lappend vectors {*}[lrange $w 1 end-2]
                }
                continue
            }
            if {$in ne ""} {
                if {[string match .ends* $lw]} {set in ""; continue}
                if {![regexp -nocase {^N\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+} $line -> d g s b]} {
                    lappend problems "subckt $in: line not a device: $line"
                    continue
                }
                foreach n [list $d $g $s $b] {dict set subckts $in nodes [string tolower $n] 1}
                continue
            }
            switch -glob -- $lw {
                .include* {
                    incr includes
                    if {![regexp {^\.include\s+"([^"]+)"$} $line -> path] || ![file isfile $path]} {
                        lappend problems "include not a file: $line"
                    }
                }
                .option* {}
                .subckt* {
                    set in [string tolower [lindex $w 1]]
                    dict set subckts $in pins [lmap p [lrange $w 2 end] {string tolower $p}]
                    dict set subckts $in nodes {}
                }
                .nodeset* {
                    foreach item [lrange $w 1 end] {
                        if {![regexp {^v\(([^)]+)\)=(\S+)$} [string tolower $item] -> name v]
                                || ![string is double -strict $v]} {
                            lappend problems "nodeset not v(NAME)=NUMBER: $item"
                            continue
                        }
                        if {![regexp {^x([0-9]+)\.} $name -> k] && ![regexp {_([0-9]+)$} $name -> k]} {
                            lappend problems "nodeset of $name: no instance"
                            continue
                        }
                        dict set nodesets $k v($name) $v
                    }
                }
                .control {set control 1}
                .end {incr ends}
                x* {
                    set k [string range [lindex $w 0] 1 end]
                    dict set inst $k [list [lmap n [lrange $w 1 end-1] {string tolower $n}] [string tolower [lindex $w end]]]
                    foreach n [lrange $w 1 end-1] {dict set nets [string tolower $n] 1}
                }
                v* {
                    if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]] || [lindex $w 2] ne "0"} {
                        lappend problems "source not 'vNAME NET 0 VALUE': $line"
                        continue
                    }
                    dict set sources [string tolower [lindex $w 0]] [list [string tolower [lindex $w 1]] [lindex $w 3]]
                }
                default {lappend problems "line not understood: $line"}
            }
        }
        if {$includes != 1} {lappend problems "$includes .include lines"}
        if {$ends != 1} {lappend problems "$ends .end lines"}
        dict for {k i} $inst {
            lassign $i ns sub
            if {![dict exists $subckts $sub]} {
                lappend problems "x$k: no subckt $sub in the deck"
                continue
            }
            if {[llength $ns] != [llength [dict get $subckts $sub pins]]} {
                lappend problems "x$k: [llength $ns] nets for [llength [dict get $subckts $sub pins]] pins"
            }
        }
        dict for {s sv} $sources {
            if {![dict exists $nets [lindex $sv 0]]} {lappend problems "source $s on [lindex $sv 0], a net of no instance"}
        }
        set known [dict create]
        dict for {k i} $inst {
            lassign $i ns sub
            if {![dict exists $subckts $sub]} continue
            dict for {n -} [dict get $subckts $sub nodes] {
                if {$n ni [dict get $subckts $sub pins]} {dict set known v(x$k.$n) 1}
            }
        }
        dict for {n -} $nets {dict set known v($n) 1}
        dict for {s -} $sources {dict set known i($s) 1}
        dict for {k ns} $nodesets {
            dict for {name v} $ns {
                if {![dict exists $known $name]} {lappend problems "nodeset of $name: no such node"}
            }
        }
        foreach v $vectors {
            if {![dict exists $known [string tolower $v]]} {lappend problems "printed $v: no such node or source"}
        }
        return [dict create problems $problems instances [dict size $inst] nodesets $nodesets \
            inst $inst sources $sources vectors $vectors]
    }

    # What deck TEXT (with READS, as bench::baseline::deck returns)
    # should hold for its instances, against what it holds: a list of
    # differences, empty when each instance's nets, sources and
    # .nodeset values are those of its state and of the logic solve.
    proc against_logic {text reads} {
        variable vdd
        set p [parse $text]
        set out [dict get $p problems]
        set fv [expr {$::bench::baseline::float * $vdd}]
        set k 0
        foreach r $reads {
            lassign $r cell state
            set rec [dict get $::otis::cells $cell]
            set pins [dict get $rec function pins]
            # nets: each pin on a net of this instance's own; VSS on 0
            set want [lmap q [dict get $rec pins] {expr {$q eq "VSS" ? "0" : [string tolower "${q}_$k"]}}]
            if {![dict exists $p inst $k] || [lindex [dict get $p inst $k] 0] ne $want} {
                lappend out "x$k: nets not [join $want]"
            }
            # sources: VDD and each input at its level
            set srcs [dict create [string tolower VDD_$k] $vdd]
            foreach {pin dir} $pins {
                if {$dir eq "input"} {dict set srcs [string tolower ${pin}_$k] [expr {[dict get $state $pin] * $vdd}]}
            }
            dict for {net v} $srcs {
                set found 0
                dict for {s sv} [dict get $p sources] {
                    if {[lindex $sv 0] eq $net} {
                        incr found
                        if {abs([lindex $sv 1] - $v) > 1e-12} {lappend out "x$k: source $s at [lindex $sv 1] V, not $v V"}
                    }
                }
                if {$found != 1} {lappend out "x$k: $found sources on $net"}
            }
            # nodesets: the logic solve's
            set expect [dict create]
            dict for {node val} [otis::predict::solve_logic $rec $state] {
                if {$node in {VDD VSS _weak}} continue
                if {[dict exists $pins $node]} {
                    if {[dict get $pins $node] eq "input"} continue
                    set name [string tolower "v(${node}_$k)"]
                } else {
                    set name [string tolower "v(x$k.$node)"]
                }
                dict set expect $name [expr {$val eq "F" ? $fv : $val * $vdd}]
            }
            set got [expr {[dict exists $p nodesets $k] ? [dict get $p nodesets $k] : {}}]
            dict for {name v} $expect {
                if {![dict exists $got $name]} {
                    lappend out "x$k: no nodeset of $name"
                } elseif {abs([dict get $got $name] - $v) > 1e-12} {
                    lappend out "x$k: nodeset $name=[dict get $got $name], the logic solve's $v"
                }
            }
            dict for {name v} $got {
                if {![dict exists $expect $name]} {lappend out "x$k: nodeset of $name, a node the logic solve does not set"}
            }
            incr k
        }
        if {[dict get $p instances] != [llength $reads]} {
            lappend out "[dict get $p instances] instances for [llength $reads] states"
        }
        return $out
    }

    # DECK's text with the first match of RE replaced by SUB.
    proc garble {text re sub} {
        if {![regsub -line $re $text $sub out]} {error "garble: no match of $re"}
        return $out
    }
}

# ---- the deck writer ---------------------------------------------------------

test bench-deck-1 {method ii: the cell's 8 states in one deck, which parses} -body {
    set decks [::bench::baseline::decks $::bench_test::items ii]
    lassign [lindex $decks 0] text reads
    set p [::bench_test::parse $text]
    list [llength $decks] [dict get $p instances] [llength $reads] [dict get $p problems]
} -result {1 8 8 {}}

test bench-deck-2 {method i: 8 decks of one state each, which parse} -body {
    set out {}
    foreach d [::bench::baseline::decks $::bench_test::items i] {
        lassign $d text reads
        set p [::bench_test::parse $text]
        lappend out [list [dict get $p instances] [llength $reads] [dict get $p problems]]
    }
    set out
} -result [lrepeat 8 {1 1 {}}]

test bench-deck-3 {both methods: each instance's nets, sources and .nodeset values are its state's and the logic solve's} -body {
    set out {}
    foreach method {ii i} {
        foreach d [::bench::baseline::decks $::bench_test::items $method] {
            lappend out {*}[::bench_test::against_logic {*}$d]
        }
    }
    set out
} -result {}

test bench-deck-4 {the nodesets cover every node but the rails and inputs: 8 states, 13 nodes each (one of them the output QN)} -body {
    lassign [lindex [::bench::baseline::decks $::bench_test::items ii] 0] text reads
    set p [::bench_test::parse $text]
    list [dict size [dict get $p nodesets]] [lsort -unique [lmap {k ns} [dict get $p nodesets] {dict size $ns}]] \
        [lsort -unique [lmap {k ns} [dict get $p nodesets] {dict exists $ns v(qn_$k)}]]
} -result {8 13 1}

test bench-deck-5 {garbled decks are found: one nodeset value off, one nodeset gone, a printed vector of no source, a source at the wrong level, a field left unfilled} -body {
    lassign [lindex [::bench::baseline::decks $::bench_test::items ii] 0] text reads
    set out {}
    # x3's nodeset of MH: set to the other rail
    regexp -nocase {v\(x3\.MH\)=(\S+)} $text -> mh
    set other [expr {$mh == 0 ? 0.7 : 0}]
    lappend out [::bench_test::against_logic [::bench_test::garble $text {v\(x3\.MH\)=\S+} "v(x3.MH)=$other"] $reads]
    lappend out [::bench_test::against_logic [::bench_test::garble $text { v\(x5\.SS\)=\S+} ""] $reads]
    lappend out [dict get [::bench_test::parse [::bench_test::garble $text {i\(vvdd_2\)} "i(vvdd_9)"]] problems]
    lappend out [::bench_test::against_logic [::bench_test::garble $text {^(vvdd_6 VDD_6 0) \S+$} {\1 0.6}] $reads]
    lappend out [dict get [::bench_test::parse [::bench_test::garble $text {^\.option temp=\S+} ".option temp=@TEMP@"]] problems]
    join [lmap x $out {join $x "; "}] \n
} -match glob -result [join [list \
    "x3: nodeset v(x3.mh)=*, the logic solve's *" \
    "x5: no nodeset of v(x5.ss)" \
    "printed i(vvdd_9): no such node or source" \
    "x6: source vvdd_6 at 0.6 V, not 0.7 V" \
    "field @TEMP@ not filled"] \n]

# ---- one ngspice run against the direct runs --------------------------------------

namespace eval ::bench_test {
    variable run_error ""
    variable direct [dict create]
    variable reads {}
    variable out ""
    variable powers [dict create]
    # The direct runs of the cell (read from the deck cache, or run), then
    # one ngspice run of the baseline's deck of its 8 states.
    proc run_once {} {
        variable direct
        variable items
        variable reads
        variable out
        variable powers
        dict for {c its} [otis::verify::direct_all VDD] {
            foreach it $its {dict set direct $c [otis::verify::key [lindex $it 0]] [dict get [lindex $it 1] power]}
        }
        lassign [lindex [::bench::baseline::decks $items ii] 0] text reads
        set out [lindex [::bench::baseline::run_decks [list $text] 1 thin] 0]
        foreach r $reads p [::bench::baseline::read_out $out $reads "bench.test"] {
            dict set powers [lindex $r 0] [otis::verify::key [lindex $r 1]] $p
        }
    }
    if {[catch run_once msg]} {set run_error $msg}
}

test bench-run-1 {one ngspice run of the cell's deck (method ii): 8 states, each within max(5%, 1 pW) of its direct run} -body {
    if {$::bench_test::run_error ne ""} {error $::bench_test::run_error}
    set w [::bench::baseline::check $::bench_test::powers $::bench_test::direct]
    list [dict size [dict get $::bench_test::powers $::bench_test::cell]] [expr {[dict get $w ratio] <= 1.0}]
} -result {8 1}

# ---- the reader: a node off its rail, a vector missing or garbled --------------------

namespace eval ::bench_test {
    # The run's out.txt with the value of VECTOR set to VALUE.
    proc set_vec {vector value} {
        variable out
        set re "^([string map {( \\( ) \\) . \\.} $vector]) = \\S+$"
        if {![regsub -line -nocase $re $out "\\1 = $value" o]} {error "set_vec: no $vector"}
        return $o
    }
    proc read_code {text} {
        variable reads
        return [::otis_test::code {::bench::baseline::read_out $text $reads "bench.test"}]
    }
}

test bench-read-1 {a watched node just past 5% of VDD off its rail is an error naming it, on either side; just within is read} -body {
    if {$::bench_test::run_error ne ""} {error $::bench_test::run_error}
    # state 0 (!CLK !D !QN): QN at 0 V; state 1 (!CLK !D QN): QN at 0.7 V
    set out {}
    foreach {vec v} {v(qn_0) 0.0351 v(qn_0) -0.0351 v(qn_1) 0.6649 v(qn_1) 0.7351} {
        lappend out [catch {::bench::baseline::read_out [::bench_test::set_vec $vec $v] $::bench_test::reads x} msg] \
            [string match "*(!CLK !D [expr {$vec eq "v(qn_0)" ? "!QN" : "QN"}]): node QN at *" $msg]
    }
    foreach {vec v} {v(qn_0) 0.0349 v(qn_0) -0.0349 v(qn_1) 0.6651 v(qn_1) 0.7349} {
        lappend out [catch {::bench::baseline::read_out [::bench_test::set_vec $vec $v] $::bench_test::reads x}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 0 0 0 0}

test bench-read-2 {a vector missing, garbled or NaN, or an empty out.txt, is an error, never a value} -body {
    if {$::bench_test::run_error ne ""} {error $::bench_test::run_error}
    set gone [regsub -line -nocase {^i\(vvdd_4\) = \S+\n} $::bench_test::out ""]
    list [::bench_test::read_code $gone] \
        [::bench_test::read_code [::bench_test::set_vec i(vvdd_4) 1.2e-10pA]] \
        [::bench_test::read_code [::bench_test::set_vec i(vvdd_4) nan]] \
        [::bench_test::read_code ""]
} -result [lrepeat 4 {BENCH BASELINE}]

# ---- the check against the direct runs: its limit --------------------------------

namespace eval ::bench_test {
    # POWERS with one state's power set to its direct value + ERR (pW).
    proc planted {key err} {
        variable powers
        variable direct
        variable cell
        set p $powers
        dict set p $cell $key [expr {[dict get $direct $cell $key] + $err}]
        return $p
    }
    proc limit_of {key} {
        variable direct
        variable cell
        return [expr {max(0.05 * abs([dict get $direct $cell $key]), 1.0)}]
    }
}

test bench-check-1 {one state planted just past the limit, above or below, fails naming that state while the other 7 pass; just within passes} -body {
    if {$::bench_test::run_error ne ""} {error $::bench_test::run_error}
    set key "CLK=1 D=0 QN=1"
    set lim [::bench_test::limit_of $key]
    set out {}
    foreach f {1.001 -1.001} {
        lappend out [catch {::bench::baseline::check [::bench_test::planted $key [expr {$f * $lim}]] $::bench_test::direct} msg] \
            [string match "baseline: $::bench_test::cell ($key): *over the limit*" $msg]
    }
    foreach f {0.999 -0.999} {
        set w [::bench::baseline::check [::bench_test::planted $key [expr {$f * $lim}]] $::bench_test::direct]
        lappend out [dict get $w key]
    }
    set out
} -result {1 1 1 1 {CLK=1 D=0 QN=1} {CLK=1 D=0 QN=1}}

test bench-check-2 {the 1 pW floor: a state of 2 pW direct, off by 1.001 pW either way, fails; by 0.999 pW passes} -body {
    set d {C {K 2.0 L 100.0}}
    list [catch {::bench::baseline::check {C {K 3.001 L 100.0}} $d}] \
        [catch {::bench::baseline::check {C {K 0.999 L 100.0}} $d}] \
        [dict get [::bench::baseline::check {C {K 2.999 L 100.0}} $d] key] \
        [dict get [::bench::baseline::check {C {K 1.001 L 100.0}} $d] key]
} -result {1 1 K K}

test bench-check-3 {a state missing from either side, a garbled or NaN power, or nothing at all, is an error} -body {
    set d {C {K 2.0 L 100.0}}
    list [::otis_test::code {::bench::baseline::check {C {K 2.0}} $d}] \
        [::otis_test::code {::bench::baseline::check {C {K 2.0 L 100.0 M 5.0}} $d}] \
        [::otis_test::code {::bench::baseline::check {C {K 2.0 L 100pW}} $d}] \
        [::otis_test::code {::bench::baseline::check {C {K 2.0 L 100.0}} {C {K NaN L 100.0}}}] \
        [::otis_test::code {::bench::baseline::check {} {}}]
} -result [lrepeat 5 {BENCH BASELINE}]

cleanupTests
