# kinds.test -- otis::learn -kinds kit: the tables of every device kind of
# the kit's sequential cells at tt, checked three ways:
#   - each terminal's current (d, s, g and b) against a plain-source .op
#     with that terminal at 0 V, at a few grid points of slvt devices and
#     of 15-fin devices; planted table values just past the bound, on
#     either side, are found;
#   - the fin check of each model within its bound;
#   - the stack gate at Vds = VDD: predict's stack solution from the
#     device tables against the stack sweeps (the stack current and each
#     middle-node voltage), every 2- and 3-deep stack of each model with
#     1 and 15 fins, within the stated bounds; planted stacks just past a
#     bound, on either side, fail while the others pass.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The all-kinds learn runs once, before the tests; each test that needs it
# fails (never skips) when it did not run.
namespace eval ::kinds_test {variable error ""}
if {[catch {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3} -kinds kit}] ::kinds_test::stats ::kinds_test::out
    puts $::kinds_test::out
    # the card copies of explain's split, as explain and verify ask for
    # them (all the models learn took)
    lassign [::otis_test::capture {otis::learn::copies}] ::kinds_test::cards ::kinds_test::copies_out
    puts $::kinds_test::copies_out
} msg]} {
    set ::kinds_test::error $msg
}

test kinds-0 {learn -kinds kit ran} -body {
    set ::kinds_test::error
} -result {}

test kinds-1 {the kit's sequential cells: 33 types a flavour, 48 device kinds (n and p, rvt lvt slvt, 8 fin counts, l = 20n)} -body {
    set types {}
    foreach f {R L SL} {
        lappend types [llength [otis::netlist::kit_sequential $f]]
    }
    set kinds [otis::netlist::kit_kinds]
    set models [lsort -unique [lmap k $kinds {lindex $k 0}]]
    set fins [lsort -unique -integer [lmap k $kinds {lindex $k 1}]]
    set ls [lsort -unique [lmap k $kinds {lindex $k 2}]]
    list $types [llength $kinds] $models $fins $ls
} -result {{33 33 33} 48 {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt} {1 2 3 4 6 9 12 15} 2e-8}

test kinds-2 {learn -kinds kit: 48 kinds of 6 models; per model a fin check, a 1-fin sweep and 4 stack decks (36 decks); then the card copies: per model a fin check and a 1-fin sweep with each of the 2 (24 decks); a table for every kind, gate and card} -body {
    set s $::kinds_test::stats
    set missing {}
    foreach k [otis::netlist::kit_kinds] {
        lassign $k model nfin l
        foreach gate {0 1} {
            foreach mech {{} gate junction} {
                if {![dict exists $::otis::tables [otis::learn::key $model $nfin $l $gate $mech]]} {
                    lappend missing $k $gate $mech
                }
            }
        }
    }
    list [dict get $s kinds] [dict get $s decks] [expr {[dict get $s runs] + [dict get $s cached]}] $missing \
        [regexp {OTIS-115: learn: card copies \(gate tunnelling, junction/GIDL switched off\) for 6 model\(s\), 24 decks, [0-9]+ ngspice run\(s\) made, [0-9]+ from the cache, [0-9.]+ s} $::kinds_test::copies_out] \
        [lsort [dict keys $::kinds_test::cards]]
} -result {48 36 36 {} 1 {{} gate junction}}

test kinds-3 {learn prints the kinds, decks, runs and wall time} -body {
    regexp {OTIS-115: learn: 48 device kind\(s\) of 6 model\(s\), 36 decks, [0-9]+ ngspice run\(s\) made, [0-9]+ from the cache, [0-9.]+ s; device sweeps with the card \(its copies with a mechanism switched off are learned when explain or verify asks for them\)} $::kinds_test::out
} -result 1

test kinds-4 {a second learn -kinds kit makes no ngspice run} -body {
    set r0 $::otis::decks::runs
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3} -kinds kit}] s out
    list [dict get $s runs] [expr {$::otis::decks::runs - $r0}] [dict get $s cached]
} -result {0 0 36}

test kinds-5 {-kinds other than cells or kit: OTIS VALUE 114} -body {
    ::otis_test::code {otis::learn -kinds nokit}
} -result {OTIS VALUE 114}

# ---- the fin check -------------------------------------------------------------

test kinds-fin-1 {every model's fin check, with the card and with each card copy, is within the bound 1e-4 (the worst is printed)} -body {
    # the copies again (a learn since has left the card's alone)
    ::otis_test::capture {otis::learn::copies}
    set out {}
    set worst [list 0.0 ""]
    dict for {ml d} [dict get $::otis::learn_stats fins] {
        if {!([dict get $d value] <= $otis::learn::fin_bound) || ![dict get $d scaled]} {
            lappend out $ml [dict get $d value]
        }
        if {[dict get $d value] > [lindex $worst 0]} {set worst [list [dict get $d value] $ml]}
    }
    puts [format "kinds-fin-1: worst departure %.3g (%s)" {*}$worst]
    list [dict size [dict get $::otis::learn_stats fins]] $out
} -result {18 {}}

# ---- the frames against plain-source .op read at 0 V ----------------------------

# Devices and grid points compared: slvt devices of 1 fin, and 15-fin
# devices (their tables are 15 x the 1-fin table).  Points on the table
# grid (12.5 mV), among them Vs = 0.1375 V, Vd = 0, where the earlier
# VCVS frame stalled.  At each point every terminal's current is read in
# a circuit of its own with that terminal at 0 V: d and s (the frames read
# these), g (the frames read it through the gate's VCVS) and b (the
# tables' Ib is -(Id + Is + Ig): no frame reads it).
namespace eval ::kinds_test {
    variable devices {
        {nmos_slvt 1 0} {nmos_slvt 1 1} {pmos_slvt 1 1} {pmos_slvt 1 0}
        {nmos_rvt 15 0} {pmos_lvt 15 1} {nmos_slvt 15 0}
    }
    variable points {{0.1375 0.0} {0.0 0.7} {0.35 0.6125} {0.7 0.0875} {0.7 0.7}}
    variable terminals {d s g b}
    # The comparison's bound at a point: |table - plain| <= max(rel x
    # |plain|, abs), and for Ib also sum_rel x (|Id| + |Is| + |Ig|) (the
    # plain run's currents at that point): the tables' Ib is -(Id + Is +
    # Ig), three currents of separate ngspice solves each converged to
    # reltol 1e-6 (device.sp), so it carries their rounding, which is 1e-6
    # of their size at most.  Measured (this file's run, tt, 2026-12-17):
    # where the two differ by more than 1e-19 A, the greatest |Ib table -
    # Ib plain| / (|Id| + |Is| + |Ig|) is 4.9e-11 (nmos_slvt 1 fin, gate
    # at VDD, Vs = 0.7 V, Vd = 0.0875 V: the plain run reads 0 A, the
    # table 4.0e-15 A); every Ib where the plain run reads more than
    # 1e-15 A agrees within 1e-10 of it.
    variable rel 1e-4
    variable abs 1e-19
    variable sum_rel 1e-6
}

# One plain-source circuit: MODEL NFIN with its gate at GATE (rail), at
# (VS, VD) in the rail frame, the terminal T (d, s, g or b) at 0 V.
proc ::kinds_test::plain_circuit {tag model nfin gate vs vd t} {
    set vdd 0.7
    set vg [expr {$gate ? $vdd : 0.0}]
    set vb [expr {[string index $model 0] eq "n" ? 0.0 : $vdd}]
    set ref [dict get [dict create d $vd s $vs g $vg b $vb] $t]
    set lines {}
    foreach {term v} [list d $vd s $vs g $vg b $vb] {
        lappend lines [format "v%s_%s %s_%s 0 %.10g" $term $tag $term $tag [expr {$v - $ref}]]
    }
    lappend lines "N$tag d_$tag g_$tag s_$tag b_$tag $model l=2e-08 nfin=$nfin"
    return [join $lines \n]
}

# The plain-source .op of every device, point and terminal (one deck,
# cached).  Returns a list of {model nfin gate vs vd t current}, the
# current into the device's terminal t (A).
proc ::kinds_test::plain_run {} {
    variable devices
    variable points
    variable terminals
    variable plain_rows
    if {[info exists plain_rows]} {return $plain_rows}
    set f [open [file join $::otis_test::tests cases decks plain_op.sp]]
    set tpl [read $f]
    close $f
    set circuits {}
    set vectors {}
    set jobs {}
    set i 0
    foreach dev $devices {
        lassign $dev model nfin gate
        foreach pt $points {
            lassign $pt vs vd
            foreach t $terminals {
                set tag c$i
                incr i
                lappend circuits [plain_circuit $tag $model $nfin $gate $vs $vd $t]
                lappend vectors i(v${t}_$tag)
                lappend jobs [list $tag $model $nfin $gate $vs $vd $t]
            }
        }
    }
    set c [otis::kit::corner]
    set deck [string map [list @CARD@ [dict get $c models] @TEMP@ [dict get $c temp] \
        @OSDI@ [otis::kit::osdi] @CIRCUITS@ [join $circuits \n] @VECTORS@ [join $vectors " "]] $tpl]
    set dir [lindex [otis::decks::run [list $deck]] 0]
    set f [open [file join $dir out.txt]]
    set text [read $f]
    close $f
    set val [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*i\(v([dsgb])_(c[0-9]+)\)\s*=\s*(\S+)\s*$} $line -> t tag x]
            && [string is double -strict $x]} {
            dict set val $tag $x
        } elseif {[string trim $line] ne ""} {
            error "plain_op out.txt: line not understood: '$line'"
        }
    }
    set out {}
    foreach job $jobs {
        lassign $job tag model nfin gate vs vd t
        if {![dict exists $val $tag]} {error "plain_op out.txt: no value for $tag"}
        # current into the device = minus the source's branch current
        lappend out [list $model $nfin $gate $vs $vd $t [expr {-[dict get $val $tag]}]]
    }
    set plain_rows $out
    return $out
}

# Index of the grid point V in GRID (V must be a grid point).
proc ::kinds_test::grid_index {grid v} {
    foreach x $grid k [lsearch -all $grid *] {
        if {abs($x - $v) < 1e-9} {return $k}
    }
    error "$v V is not a point of the table grid"
}

# The bound of the comparison at plain row ROW (plain_run's), with P the
# plain currents by point (plain_points).
proc ::kinds_test::bound {P row} {
    variable rel
    variable abs
    variable sum_rel
    lassign $row model nfin gate vs vd t plain
    set b [expr {max($rel * abs($plain), $abs)}]
    if {$t eq "b"} {
        set at [dict get $P [list $model $nfin $gate $vs $vd]]
        set b [expr {max($b, $sum_rel * (abs([dict get $at d]) + abs([dict get $at s]) + abs([dict get $at g])))}]
    }
    return $b
}

# The plain currents of ROWS by point: dict {model nfin gate vs vd} -> t
# -> current.
proc ::kinds_test::plain_points {rows} {
    set P [dict create]
    foreach r $rows {
        lassign $r model nfin gate vs vd t plain
        dict set P [list $model $nfin $gate $vs $vd] $t $plain
    }
    return $P
}

# The comparison of kinds-plain-1 and -3: TABLES (key -> device table)
# against the plain-source ROWS (plain_run's) for the terminals TERMS.
# Returns {n bad worst}: the points compared, those outside the bound
# ({model nfin gate vs vd t table plain} each), and the worst relative
# difference where |plain| > 1e-15 A.
proc ::kinds_test::compare {tables rows terms} {
    set P [plain_points $rows]
    set bad {}
    set n 0
    set worst 0.0
    foreach r $rows {
        lassign $r model nfin gate vs vd t plain
        if {$t ni $terms} continue
        set tab [dict get $tables [otis::learn::key $model $nfin 2e-08 $gate]]
        set g [dict get $tab grid]
        set table [lindex [dict get $tab I$t] [grid_index $g $vs] [grid_index $g $vd]]
        incr n
        if {abs($plain) > 1e-15} {
            set worst [expr {max($worst, abs($table - $plain) / abs($plain))}]
        }
        if {!(abs($table - $plain) <= [bound $P $r])} {
            lappend bad [list $model $nfin $gate $vs $vd $t $table $plain]
        }
    }
    return [list $n $bad $worst]
}

# TABLES with the value of terminal T of the kind and gate of plain row
# ROW, at its point, set to VALUE.
proc ::kinds_test::plant_table {tables row value} {
    lassign $row model nfin gate vs vd t plain
    set key [otis::learn::key $model $nfin 2e-08 $gate]
    set tab [dict get $tables $key]
    set g [dict get $tab grid]
    set m [dict get $tab I$t]
    lset m [grid_index $g $vs] [grid_index $g $vd] $value
    dict set tab I$t $m
    dict set tables $key $tab
    return $tables
}

test kinds-plain-1 {the tables' d and s currents agree with a plain-source .op read at 0 V within 1e-4 (or 1e-19 A), at 70 points of slvt and 15-fin devices} -body {
    lassign [kinds_test::compare $::otis::tables [kinds_test::plain_run] {d s}] n bad worst
    puts [format "kinds-plain-1: %d points, worst relative difference %.2e where |I| > 1e-15 A" $n $worst]
    list $n $bad
} -result {70 {}}

test kinds-plain-3 {the tables' gate current Ig and body current Ib agree with a plain-source .op of the gate and of the body read at 0 V within 1e-4 (or 1e-19 A; Ib also within 1e-6 of |Id| + |Is| + |Ig|), at 70 points of slvt and 15-fin devices} -body {
    set out {}
    foreach t {g b} {
        lassign [kinds_test::compare $::otis::tables [kinds_test::plain_run] $t] n bad worst
        puts [format "kinds-plain-3: I%s, %d points, worst relative difference %.2e where |I| > 1e-15 A" $t $n $worst]
        lappend out $t $n $bad
    }
    set out
} -result {g 35 {} b 35 {}}

test kinds-plain-2 {control: the comparison of kinds-plain-1 and -3, given the tables with one value of one table set just past the bound (either side) or off by a factor of 2, finds that point alone; just inside the bound, none} -body {
    set rows [kinds_test::plain_run]
    set P [kinds_test::plain_points $rows]
    set out {}
    # One point of each terminal, the first whose plain current is
    # above 1e-15 A; the planted value is the plain current off by 2 or
    # 1/2, or by 1.01 or 0.99 x the bound there, up or down.
    foreach t $kinds_test::terminals {
        set row {}
        foreach r $rows {
            if {[lindex $r 5] eq $t && abs([lindex $r 6]) > 1e-15} {set row $r; break}
        }
        if {$row eq ""} {error "no plain row of terminal $t above 1e-15 A"}
        set plain [lindex $row 6]
        set b [kinds_test::bound $P $row]
        foreach value [list [expr {2.0 * $plain}] [expr {0.5 * $plain}] \
                [expr {$plain + 1.01 * $b}] [expr {$plain - 1.01 * $b}] \
                [expr {$plain + 0.99 * $b}] [expr {$plain - 0.99 * $b}]] {
            lassign [kinds_test::compare [kinds_test::plant_table $::otis::tables $row $value] $rows $t] n bad
            lappend out $t [llength $bad] [expr {[llength $bad] == 1 && [lrange [lindex $bad 0] 0 5] eq [lrange $row 0 5]}]
        }
    }
    set out
} -result {d 1 1 d 1 1 d 1 1 d 1 1 d 0 0 d 0 0 s 1 1 s 1 1 s 1 1 s 1 1 s 0 0 s 0 0 g 1 1 g 1 1 g 1 1 g 1 1 g 0 0 g 0 0 b 1 1 b 1 1 b 1 1 b 1 1 b 0 0 b 0 0}

# ---- the stack gate ---------------------------------------------------------------

test kinds-stack-1 {stack gate: every 2- and 3-deep stack of each model, 1 and 15 fins (24), within the bounds at Vds = VDD: 3% on the current; on each middle node, its model's slope (S4.7, from the table read here) x log10(1.03)} -body {
    set checks [dict get $::kinds_test::stats stacks]
    set v [otis::learn::stack_verdict $checks]
    set keys [lsort [lmap k [dict keys $checks] {join [lrange [split $k |] 1 end] |}]]
    set nodes 0
    set badbound {}
    dict for {k r} $checks {
        incr nodes [llength [dict get $r swept_nodes]]
        # the node bound of the check against the slope of its model's
        # 1-fin off table, computed here
        lassign [split $k |] - model - l -
        set off [expr {[string index $model 0] eq "n" ? 0 : 1}]
        set t [dict get $::otis::tables [otis::learn::key $model 1 $l $off]]
        set want [expr {1e-3 * [dict get [otis::slope::from_table $t] slope_mV_dec] * log10(1.03)}]
        if {abs([dict get $r node_bound] - $want) > 1e-12} {lappend badbound $k [dict get $r node_bound] $want}
        if {!([dict get $r node_bound] > 0.00076 && [dict get $r node_bound] < 0.00080)} {lappend badbound $k [dict get $r node_bound] tt}
    }
    puts [format "kinds-stack-1: current worst %+.2f%% (%s), middle node worst %+.3f mV (%s %s, bound %.3f mV)" \
        [expr {100.0 * [lindex [dict get $v worst] 1]}] [lindex [dict get $v worst] 0] \
        [expr {1e3 * [lindex [dict get $v worst_node] 2]}] {*}[lrange [dict get $v worst_node] 0 1] \
        [expr {1e3 * [lindex [dict get $v worst_node] 3]}]]
    list [dict size $checks] [dict get $v verdict] [dict get $v misses] [dict get $v bound] \
        $badbound [llength $keys] $nodes
} -result {24 pass {} 0.03 {} 24 36}

test kinds-stack-2 {stack gate: learn prints the verdict, the current's and the middle nodes' worst, with the node's bound} -body {
    regexp {OTIS-118: learn: stack gate at Vds = VDD: 24 stack\(s\), current worst [-+][0-9.]+% \(stack\|[a-z_]+\|[0-9]+\|2e-08\|[23]\), bound 3%; middle node worst [-+][0-9.]+ mV \(stack\|[a-z_]+\|[0-9]+\|2e-08\|[23] x[12]\), bound 0\.7[6-9][0-9] mV \(each model's: its slope x log10\(1 \+ 0.03\), 0\.7[6-9][0-9] to 0\.7[6-9][0-9] mV\): pass} $::kinds_test::out
} -result 1

test kinds-stack-1b {the node bound: a slope of S mV/decade gives S x log10(1.03) mV; a slope that is not a positive number is an error} -body {
    list [format %.6f [expr {1e3 * [otis::learn::node_bound 60.0]}]] \
        [format %.6f [expr {1e3 * [otis::learn::node_bound 75.0]}]] \
        [::otis_test::code {otis::learn::node_bound 0}] [::otis_test::code {otis::learn::node_bound -60}] \
        [::otis_test::code {otis::learn::node_bound NaN}]
} -result {0.770233 0.962792 {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107}}

test kinds-stack-7 {stack gate: the swept middle-node voltages it judges are those ngspice wrote in each stack deck's out.txt at Vds = VDD (read here, by this test)} -body {
    # The swept node voltages of each stack, read here from its deck's
    # out.txt at Vds = VDD (its first row: the sweep runs from the
    # supply down), against what the check holds as swept.
    set bad {}
    set n 0
    foreach key [dict keys [dict get $::kinds_test::stats stacks]] {
        lassign [split $key |] - model nfin l depth
        set dir [lindex [otis::decks::run [list [otis::learn::stack_deck $model $l $nfin $depth]]] 0]
        set f [open [file join $dir out.txt]]
        set lines [split [string trim [read $f]] \n]
        close $f
        set names [lindex $lines 0]
        set row [lindex $lines 1]
        set r [dict get $::kinds_test::stats stacks $key]
        foreach x [dict get $r swept_nodes] i [lsearch -all -regexp $names {^v\(x[0-9]\)$}] {
            set v [lindex $row $i]
            if {[string index $model 0] eq "p"} {set v [expr {0.7 + $v}]}
            incr n
            if {[format %.4f $v] ne $x} {lappend bad $key $x $v}
        }
    }
    list $n $bad
} -result {36 {}}

# Plant one stack: the sweep of KEY with its current at Vds = VDD set so
# that the solved current departs from it by REL (solved/swept - 1 =
# REL), and with its middle node NODE (x1, x2) set so that the solved
# node departs from it by DV volts (solved - swept = DV).
proc ::kinds_test::plant {key rel {node ""} {dv 0.0}} {
    set checks [dict get $::kinds_test::stats stacks]
    set st [dict get $::otis::tables $key]
    set r [dict get $checks $key]
    set cur [dict get $st current]
    lset cur end [expr {[dict get $r solved] / (1.0 + $rel)}]
    dict set st current $cur
    if {$node ne ""} {
        set i [expr {[string range $node 1 end] - 1}]
        set nodes [dict get $st nodes]
        # solved = swept + node_errs(i)
        set solved [expr {[lindex $nodes end $i] + [lindex [dict get $r node_errs] $i]}]
        lset nodes end $i [expr {$solved - $dv}]
        dict set st nodes $nodes
    }
    set c [otis::predict::stack_check $st]
    dict set c node_bound [dict get $r node_bound]
    dict set checks $key $c
    return $checks
}

test kinds-stack-3 {a planted stack current just past the bound, on either side, fails while the 23 others pass; just inside, it passes} -body {
    set b $otis::learn::stack_bound
    set out {}
    foreach key {stack|nmos_rvt|1|2e-08|2 stack|pmos_slvt|15|2e-08|3} {
        foreach rel [list [expr {1.01 * $b}] [expr {-1.01 * $b}] [expr {0.99 * $b}] [expr {-0.99 * $b}]] {
            set v [otis::learn::stack_verdict [kinds_test::plant $key $rel]]
            lappend out [dict get $v verdict] [dict get $v misses]
        }
    }
    set out
} -result {fail stack|nmos_rvt|1|2e-08|2 fail stack|nmos_rvt|1|2e-08|2 pass {} pass {} fail stack|pmos_slvt|15|2e-08|3 fail stack|pmos_slvt|15|2e-08|3 pass {} pass {}}

test kinds-stack-8 {a planted middle node just past its model's bound, on either side, fails while the 23 other stacks pass; just inside, it passes: x1 of a 2-stack, x1 and x2 of a 3-stack, n and p} -body {
    set out {}
    foreach {key node} {stack|nmos_rvt|1|2e-08|2 x1 stack|pmos_slvt|15|2e-08|3 x1 stack|pmos_slvt|15|2e-08|3 x2 stack|nmos_lvt|15|2e-08|3 x2} {
        set b [dict get $::kinds_test::stats stacks $key node_bound]
        foreach dv [list [expr {1.01 * $b}] [expr {-1.01 * $b}] [expr {0.99 * $b}] [expr {-0.99 * $b}]] {
            # the current exactly as solved: only the node departs
            set checks [kinds_test::plant $key 0.0 $node $dv]
            set v [otis::learn::stack_verdict $checks]
            lappend out [dict get $v verdict] [dict get $v misses] [dict get [dict get $checks $key] node] \
                [format %.4g [expr {[dict get [dict get $checks $key] node_err] / $dv}]]
        }
    }
    set out
} -result {fail stack|nmos_rvt|1|2e-08|2 x1 1 fail stack|nmos_rvt|1|2e-08|2 x1 1 pass {} x1 1 pass {} x1 1 fail stack|pmos_slvt|15|2e-08|3 x1 1 fail stack|pmos_slvt|15|2e-08|3 x1 1 pass {} x1 1 pass {} x1 1 fail stack|pmos_slvt|15|2e-08|3 x2 1 fail stack|pmos_slvt|15|2e-08|3 x2 1 pass {} x2 1 pass {} x2 1 fail stack|nmos_lvt|15|2e-08|3 x2 1 fail stack|nmos_lvt|15|2e-08|3 x2 1 pass {} x2 1 pass {} x2 1}

test kinds-stack-4 {stack gate: the worst current and the worst middle node are the greatest magnitude, either order, either sign} -body {
    set out {}
    foreach pair {{0.01 -0.02} {-0.02 0.01} {-0.01 0.02} {0.02 -0.01}} {
        # the nodes' errors in volts, the other way round from the currents'
        set checks [dict create \
            a [dict create err [lindex $pair 0] node_err [expr {-1e-3 * [lindex $pair 1]}] node x1 node_bound 0.00075] \
            b [dict create err [lindex $pair 1] node_err [expr {-1e-3 * [lindex $pair 0]}] node x2 node_bound 0.00075]]
        set v [otis::learn::stack_verdict $checks]
        lappend out [lindex [dict get $v worst] 1] [format %.3g [lindex [dict get $v worst_node] 2]] \
            [lindex [dict get $v worst_node] 1]
    }
    set out
} -result {-0.02 2e-05 x1 -0.02 2e-05 x2 0.02 -2e-05 x1 0.02 -2e-05 x2}

test kinds-stack-9 {the stack solution at every point of the sweeps above Vds = 0 (28 a stack, 24 stacks): each solved; the departures are printed, and judged at Vds = VDD only (kinds-stack-1)} -body {
    set n 0
    set worst [dict create]
    set past [dict create]
    dict for {key st} [dict filter $::otis::tables key stack|*] {
        set depth [dict get $st depth]
        set npt [llength [dict get $st vds]]
        for {set i 1} {$i < $npt} {incr i} {
            set r [otis::predict::stack_check $st $i]
            incr n
            set e [dict get $r err]
            set ne [dict get $r node_err]
            if {![otis::kit::finite $e] || ![otis::kit::finite $ne]} {error "$key point $i: $e $ne"}
            foreach {what x} [list current $e node $ne] {
                set k [list $depth $what]
                if {![dict exists $worst $k] || abs($x) > abs([lindex [dict get $worst $k] 0])} {
                    dict set worst $k [list $x $key [dict get $r vds]]
                }
            }
            if {abs($e) > $otis::learn::stack_bound || abs($ne) > [dict get $::kinds_test::stats stacks $key node_bound]} {
                dict lappend past $depth [format %.4g [dict get $r vds]]
            }
        }
    }
    foreach depth {2 3} {
        lassign [dict get $worst [list $depth current]] e ek ev
        lassign [dict get $worst [list $depth node]] ne nk nv
        set vs [expr {[dict exists $past $depth] ? "at Vds [join [lsort -unique -real [dict get $past $depth]] {, }] V" : "at no point"}]
        puts [format "kinds-stack-9: %d-stacks over Vds above 0: current worst %+.2f%% (%s at %.4g V), middle node worst %+.2f mV (%s at %.4g V); past a bound %s" \
            $depth [expr {100.0 * $e}] $ek $ev [expr {1e3 * $ne}] $nk $nv $vs]
    }
    set n
} -result 672

test kinds-stack-5 {stack gate on no stacks, on a current or node error that is not a number, on a check without a node error, or without a node bound or with one that is not a positive number: OTIS GATE 107; control: numbers pass} -body {
    set out [list [::otis_test::code {otis::learn::stack_verdict {}}]]
    foreach r {
        {err NaN node_err 0.0 node x1 node_bound 0.00075} {err -Inf node_err 0.0 node x1 node_bound 0.00075}
        {err 0.0 node_err NaN node x1 node_bound 0.00075} {err 0.0 node_err Inf node x1 node_bound 0.00075}
        {err 0.0 node_bound 0.00075} {err 0.0 node_err 0.0 node_bound 0.00075}
        {err 0.0 node_err 0.0 node x1} {err 0.0 node_err 0.0 node x1 node_bound 0}
        {err 0.0 node_err 0.0 node x1 node_bound -0.00075} {err 0.0 node_err 0.0 node x1 node_bound NaN}
        {err 0.01 node_err -0.0001 node x1 node_bound 0.00075}
    } {
        lappend out [::otis_test::code {otis::learn::stack_verdict [dict create a $r]}]
    }
    lset out end [string range [lindex $out end] 0 8]
    set out
} -result {{OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107} {no error:}}

test kinds-stack-10 {stack_check of a sweep with no middle node, no such point, or no current at the point judged: OTIS GATE 155} -body {
    set st [dict get $::otis::tables stack|nmos_rvt|1|2e-08|2]
    set one $st
    dict set one depth 1
    set zero $st
    set cur [dict get $zero current]
    lset cur end 0.0
    dict set zero current $cur
    list [::otis_test::code {otis::predict::stack_check $one}] \
        [::otis_test::code {otis::predict::stack_check $st 99}] \
        [::otis_test::code {otis::predict::stack_check $zero}] \
        [dict get [otis::predict::stack_check $st] vds]
} -result {{OTIS GATE 155} {OTIS GATE 155} {OTIS GATE 155} 0.7}

test kinds-stack-6 {a stack sweep that settled off the rails (a node at -1.7e20 V) is a failed run: OTIS RUN 112} -body {
    # A made-up out.txt of a 2-stack of nmos_rvt, 1 fin, written here: its
    # node sits at -1.7e20 V with no current (what a cold start gave once).
    set dir [file join $::env(OTIS_RUN_DIR) kinds_test offrails]
    file mkdir $dir
    set f [open [file join $dir out.txt] w]
    puts $f " v-sweep v(topr) i(vms) v(top) v(x1)"
    set n $otis::learn::stack_nstep
    for {set i 0} {$i <= $n} {incr i} {
        set v [expr {0.7 - $i * 0.7 / $n}]
        puts $f "$v $v 0.0 $v -1.707e+20"
    }
    close $f
    ::otis_test::code {otis::learn::stack_table nmos_rvt 2e-08 1 2 $dir}
} -result {OTIS RUN 112}

# ---- the stack gate acts: a model it misses leaves its cells out -------------------
# (issue 25: the gate printed "fail" and the library was written from the
# stacks that missed.)  A miss of any stack of a model leaves out of
# predict, and so of the library, every chosen cell with a device of that
# model, each named with the stack, the point and the errors (OTIS-142 in
# learn, OTIS-143 in predict, OTIS-59 in write_lib); verify names why a
# cell it asks for is not in the Liberty.  Three flops, one a flavour, so
# that one model's miss leaves one cell out and the other two are
# written.

namespace eval ::kinds_test {
    variable gate_cells {DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_SL}
    variable gate_dir [file join $::env(OTIS_RUN_DIR) kinds_gate]
    file delete -force $gate_dir
    # The session of the three flops in ROOT (the project, or a copy with
    # a patch), in a tclsh of its own; prints a dict of what came out.
    proc gate_session {root} {
        variable gate_cells
        variable gate_dir
        set script [string map [list @RUN@ [list [file join $gate_dir [file tail $root] run]] \
                @CACHE@ [list $::env(OTIS_CACHE)] @CELLS@ [list $gate_cells]] {
            set ::env(OTIS_RUN_DIR) @RUN@
            set ::env(OTIS_CACHE) @CACHE@
            file mkdir @RUN@
            package require otis
            set log ""
            proc ::otis::Msg {n text} {append ::log "OTIS-$n: $text\n"}
            otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
            otis::cells @CELLS@
            set learn [otis::learn -stacks {1 2 3}]
            set predicted [otis::predict -states all]
            set lib [otis::write_lib [file join @RUN@ gate.lib]]
            set L [otis::liberty::read $lib]
            set e [catch {otis::verify::entries $lib @CELLS@} emsg eopts]
            set explained {}
            foreach cell @CELLS@ {
                if {[catch {otis::explain $cell {CLK&!D&QN}} xmsg xopts]} {
                    lappend explained $cell [dict get $xopts -errorcode]
                } else {
                    lappend explained $cell ok
                }
            }
            puts [list verdict [dict get $learn stack_verdict verdict] \
                misses [dict get $learn stack_verdict misses] predicted $predicted \
                left_out $::otis::left_out written [dict keys [dict get $L cells]] \
                m142 [regexp -all -line {^OTIS-142: } $::log] \
                m143 [regexp -all -line -inline {^OTIS-143: .*$} $::log] \
                m59 [regexp -all -line -inline {^OTIS-59: not in .*$} $::log] \
                verify [expr {$e ? [list [dict get $eopts -errorcode] $emsg] : "no error"}] \
                explained $explained]
        }]
        return [::otis_test::run_in $root $script]
    }
    proc gate_copy {patch} {
        variable gate_dir
        set root [::otis_test::copy_project [file join $gate_dir copies] \
            [file join $::otis_test::tests cases faults $patch]]
        return [gate_session $root]
    }
}

test kinds-gate-1 {control: the three flops at tt, the gate passing, are all predicted and written} -body {
    set r [kinds_test::gate_session $::otis_test::repo]
    list [dict get $r verdict] [dict get $r predicted] [dict get $r left_out] [dict get $r written] \
        [dict get $r m142] [dict get $r m143] [dict get $r m59] [dict get $r verify] [dict get $r explained]
} -result {pass {DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_SL} {} {DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_SL} 0 {} {} {no error} {DFFHQNx1_ASAP7_75t_R ok DFFHQNx1_ASAP7_75t_L ok DFFHQNx1_ASAP7_75t_SL ok}}

test kinds-gate-2 {stack_gate_current_pmos_slvt.patch (the current term missed on the pmos_slvt stacks alone): learn names the miss, predict and write_lib leave out the SL flop alone, naming the stack and its current error; verify names why it is not in the Liberty; explain refuses it alone} -body {
    set r [kinds_test::gate_copy stack_gate_current_pmos_slvt.patch]
    set lo [dict get $r left_out]
    list [dict get $r verdict] [lsort -unique [lmap k [dict get $r misses] {lindex [split $k |] 1}]] \
        [dict get $r predicted] [dict keys $lo] [dict get $r written] [dict get $r m142] \
        [llength [dict get $r m143]] [regexp {pmos_slvt .*current -[3-9]\.[0-9]+% \(bound 3%\)} [dict get $lo DFFHQNx1_ASAP7_75t_SL]] \
        [string match "*not in *: DFFHQNx1_ASAP7_75t_SL, left out by predict: pmos_slvt*" [dict get $r m59]] \
        [lindex [dict get $r verify] 0] [string match "*no cell DFFHQNx1_ASAP7_75t_SL (predict left it out: pmos_slvt*" [lindex [dict get $r verify] 1]] \
        [dict get $r explained]
} -result {fail pmos_slvt {DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L} DFFHQNx1_ASAP7_75t_SL {DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L} 1 1 1 1 {OTIS GATE 64} 1 {DFFHQNx1_ASAP7_75t_R ok DFFHQNx1_ASAP7_75t_L ok DFFHQNx1_ASAP7_75t_SL {OTIS GATE 145}}}

test kinds-gate-3 {stack_gate_node_nmos_rvt.patch (the middle-node term missed on the nmos_rvt stacks alone): learn names the miss, predict and write_lib leave out the R flop alone, naming the stack and its node error; explain refuses it alone} -body {
    set r [kinds_test::gate_copy stack_gate_node_nmos_rvt.patch]
    set lo [dict get $r left_out]
    list [dict get $r verdict] [lsort -unique [lmap k [dict get $r misses] {lindex [split $k |] 1}]] \
        [dict get $r predicted] [dict keys $lo] [dict get $r written] [dict get $r m142] \
        [llength [dict get $r m143]] [regexp {nmos_rvt.*middle node x[12] -[01]\.[0-9]+ mV \(bound 0\.7[0-9]+ mV\)} [dict get $lo DFFHQNx1_ASAP7_75t_R]] \
        [lindex [dict get $r verify] 0] [dict get $r explained]
} -result {fail nmos_rvt {DFFHQNx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_SL} DFFHQNx1_ASAP7_75t_R {DFFHQNx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_SL} 1 1 1 {OTIS GATE 64} {DFFHQNx1_ASAP7_75t_R {OTIS GATE 145} DFFHQNx1_ASAP7_75t_L ok DFFHQNx1_ASAP7_75t_SL ok}}

test kinds-gate-4 {a learn that swept no 2- and 3-stacks (-stacks {1}): the gate judged nothing, so predict leaves out every chosen cell, naming each, and stops with OTIS GATE 144} -body {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells $::kinds_test::gate_cells
    ::otis_test::capture {otis::learn -stacks {1}}
    set c [catch {::otis_test::capture {otis::predict -states all}} msg opts]
    list $c [dict get $opts -errorcode] [dict size $::otis::left_out] \
        [string match "*judged no 2 or 3-stack of nmos_rvt*" [dict get $::otis::left_out DFFHQNx1_ASAP7_75t_R]] \
        [dict size $::otis::predicted]
} -result {1 {OTIS GATE 144} 3 1 0}

test kinds-gate-5 {gate_of: per model, "" where the gate judged a 2- and a 3-stack and passed; the stacks missed with their errors; no stack judged} -body {
    set saved $::otis::learn_stats
    try {
        set ::otis::learn_stats [dict create stacks [dict create \
            stack|nmos_rvt|1|2e-08|2 {err 0.01 node_err 0.0001 node x1 node_bound 0.00078 vds 0.7} \
            stack|nmos_rvt|1|2e-08|3 {err -0.0299 node_err 0.00077 node x2 node_bound 0.00078 vds 0.7} \
            stack|pmos_rvt|1|2e-08|2 {err 0.0301 node_err 0.0 node x1 node_bound 0.00078 vds 0.7} \
            stack|pmos_rvt|1|2e-08|3 {err 0.0 node_err -0.00079 node x2 node_bound 0.00078 vds 0.7} \
            stack|nmos_lvt|1|2e-08|2 {err 0.0 node_err 0.0 node x1 node_bound 0.00078 vds 0.7}]]
        set g [otis::learn::gate_of {{nmos_rvt 2e-08} {pmos_rvt 2e-08} {nmos_lvt 2e-08} {pmos_lvt 2e-08}}]
    } finally {
        set ::otis::learn_stats $saved
    }
    list [dict get $g {nmos_rvt 2e-08}] \
        [regexp {^the stack gate missed on 2 x pmos_rvt .*current \+3\.01% \(bound 3%\).*; 3 x pmos_rvt .*middle node x2 -0\.790 mV \(bound 0\.780 mV\)$} [dict get $g {pmos_rvt 2e-08}]] \
        [string match "*judged no 3-stack of nmos_lvt*" [dict get $g {nmos_lvt 2e-08}]] \
        [string match "*judged no 2 or 3-stack of pmos_lvt*" [dict get $g {pmos_lvt 2e-08}]]
} -result {{} 1 1 1}

cleanupTests
