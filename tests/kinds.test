# kinds.test -- otis::learn -kinds kit: the tables of every device kind of
# the kit's sequential cells at tt, checked three ways:
#   - the frames' currents against a plain-source .op read at 0 V, at a
#     few grid points of slvt devices and of 15-fin devices;
#   - the fin check of each model within its bound;
#   - the stack gate: predict's stack solution from the device tables
#     against the stack sweeps, every 2- and 3-deep stack of each model
#     with 1 and 15 fins, within the stated bound; planted stacks just past
#     the bound, on either side, fail.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The all-kinds learn runs once, before the tests; each test that needs it
# fails (never skips) when it did not run.
namespace eval ::kinds_test {variable error ""}
if {[catch {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3} -kinds kit}] ::kinds_test::stats ::kinds_test::out
    puts $::kinds_test::out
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

test kinds-2 {learn -kinds kit: 48 kinds of 6 models; per model a fin check, a 1-fin sweep and 4 stack decks, and a fin check and a 1-fin sweep with each of the 2 card copies (60 decks); a table for every kind, gate and card} -body {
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
    list [dict get $s kinds] [dict get $s decks] [expr {[dict get $s runs] + [dict get $s cached]}] $missing
} -result {48 60 60 {}}

test kinds-3 {learn prints the kinds, decks, runs and wall time} -body {
    regexp {OTIS-115: learn: 48 device kind\(s\) of 6 model\(s\), 60 decks, [0-9]+ ngspice run\(s\) made, [0-9]+ from the cache, [0-9.]+ s; device sweeps with the card and with 2 card copies \(gate tunnelling, junction/GIDL switched off\)} $::kinds_test::out
} -result 1

test kinds-4 {a second learn -kinds kit makes no ngspice run} -body {
    set r0 $::otis::decks::runs
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3} -kinds kit}] s out
    list [dict get $s runs] [expr {$::otis::decks::runs - $r0}] [dict get $s cached]
} -result {0 0 60}

test kinds-5 {-kinds other than cells or kit: OTIS VALUE 114} -body {
    ::otis_test::code {otis::learn -kinds nokit}
} -result {OTIS VALUE 114}

# ---- the fin check -------------------------------------------------------------

test kinds-fin-1 {every model's fin check, with the card and with each card copy, is within the bound 1e-4 (measured: about 1e-5 at most)} -body {
    set out {}
    dict for {ml d} [dict get $::kinds_test::stats fins] {
        if {!([dict get $d value] <= $otis::learn::fin_bound) || ![dict get $d scaled]} {
            lappend out $ml [dict get $d value]
        }
    }
    list [dict size [dict get $::kinds_test::stats fins]] $out
} -result {18 {}}

# ---- the frames against plain-source .op read at 0 V ----------------------------

# Devices and grid points compared: slvt devices of 1 fin, and 15-fin
# devices (their tables are 15 x the 1-fin table).  Points on the table
# grid (12.5 mV), among them Vs = 0.1375 V, Vd = 0, where the earlier
# VCVS frame stalled.
namespace eval ::kinds_test {
    variable devices {
        {nmos_slvt 1 0} {nmos_slvt 1 1} {pmos_slvt 1 1} {pmos_slvt 1 0}
        {nmos_rvt 15 0} {pmos_lvt 15 1} {nmos_slvt 15 0}
    }
    variable points {{0.1375 0.0} {0.0 0.7} {0.35 0.6125} {0.7 0.0875} {0.7 0.7}}
}

# One plain-source circuit: MODEL NFIN with its gate at GATE (rail), at
# (VS, VD) in the rail frame, the terminal T (d or s) at 0 V.
proc ::kinds_test::plain_circuit {tag model nfin gate vs vd t} {
    set vdd 0.7
    set vg [expr {$gate ? $vdd : 0.0}]
    set vb [expr {[string index $model 0] eq "n" ? 0.0 : $vdd}]
    set ref [expr {$t eq "d" ? $vd : $vs}]
    set lines {}
    foreach {term v} [list d $vd s $vs g $vg b $vb] {
        lappend lines [format "v%s_%s %s_%s 0 %.10g" $term $tag $term $tag [expr {$v - $ref}]]
    }
    lappend lines "N$tag d_$tag g_$tag s_$tag b_$tag $model l=2e-08 nfin=$nfin"
    return [join $lines \n]
}

proc ::kinds_test::plain_run {} {
    variable devices
    variable points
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
            foreach t {d s} {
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
        if {[regexp {^\s*i\(v([ds])_(c[0-9]+)\)\s*=\s*(\S+)\s*$} $line -> t tag x]} {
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
    return $out
}

test kinds-plain-1 {the tables' d and s currents agree with a plain-source .op read at 0 V within 1e-4 (or 1e-19 A), at 70 points of slvt and 15-fin devices} -body {
    set bad {}
    set n 0
    set worst 0.0
    foreach r [kinds_test::plain_run] {
        lassign $r model nfin gate vs vd t plain
        set tab [dict get $::otis::tables [otis::learn::key $model $nfin 2e-08 $gate]]
        set g [dict get $tab grid]
        set is [lsearch -exact -real $g $vs]
        set id [lsearch -exact -real $g $vd]
        if {$is < 0} {foreach x $g {if {abs($x - $vs) < 1e-9} {set is [lsearch -exact $g $x]}}}
        if {$id < 0} {foreach x $g {if {abs($x - $vd) < 1e-9} {set id [lsearch -exact $g $x]}}}
        set table [lindex [dict get $tab I$t] $is $id]
        incr n
        if {abs($plain) > 1e-15} {
            set worst [expr {max($worst, abs($table - $plain) / abs($plain))}]
        }
        if {abs($table - $plain) > max(1e-4 * abs($plain), 1e-19)} {
            lappend bad [list $model $nfin $gate $vs $vd $t $table $plain]
        }
    }
    puts [format "kinds-plain-1: %d points, worst relative difference %.2e where |I| > 1e-15 A" $n $worst]
    list $n $bad
} -result {70 {}}

test kinds-plain-2 {control: the comparison catches a table off by a factor of 2 at one point} -body {
    # The same comparison as kinds-plain-1, on one point with the table's
    # value doubled.
    set r [lindex [kinds_test::plain_run] 0]
    lassign $r model nfin gate vs vd t plain
    set table [expr {2.0 * $plain}]
    expr {abs($table - $plain) > max(1e-4 * abs($plain), 1e-19)}
} -result 1

# ---- the stack gate ---------------------------------------------------------------

test kinds-stack-1 {stack gate: every 2- and 3-deep stack of each model, 1 and 15 fins (24), within the bound 3%} -body {
    set checks [dict get $::kinds_test::stats stacks]
    set v [otis::learn::stack_verdict $checks]
    set keys [lsort [lmap k [dict keys $checks] {join [lrange [split $k |] 1 end] |}]]
    list [dict size $checks] [dict get $v verdict] [dict get $v misses] [dict get $v bound] [llength $keys]
} -result {24 pass {} 0.03 24}

test kinds-stack-2 {stack gate: learn prints the verdict} -body {
    regexp {OTIS-118: learn: stack gate: 24 stack\(s\), worst [-+][0-9.]+% \(stack\|[a-z_]+\|[0-9]+\|2e-08\|[23]\), bound 3%: pass} $::kinds_test::out
} -result 1

# Plant one stack: the sweep of KEY with its current set so that the
# solved current departs from it by REL (solved/swept - 1 = REL).
proc ::kinds_test::plant {key rel} {
    set checks [dict get $::kinds_test::stats stacks]
    set st [dict get $::otis::tables $key]
    set solved [dict get [dict get $checks $key] solved]
    set cur [dict get $st current]
    lset cur end [expr {$solved / (1.0 + $rel)}]
    dict set st current $cur
    dict set checks $key [otis::predict::stack_check $st]
    return $checks
}

test kinds-stack-3 {a planted stack just past the bound, on either side, fails while the 23 others pass; just inside, it passes} -body {
    set b $otis::learn::stack_bound
    set out {}
    foreach key {stack|nmos_rvt|1|2e-08|2 stack|pmos_slvt|15|2e-08|3} {
        foreach rel [list [expr {1.01 * $b}] [expr {-1.01 * $b}] [expr {0.99 * $b}] [expr {-0.99 * $b}]] {
            set v [otis::learn::stack_verdict [kinds_test::plant $key $rel]]
            lappend out [dict get $v verdict] [llength [dict get $v misses]]
        }
    }
    set out
} -result {fail 1 fail 1 pass 0 pass 0 fail 1 fail 1 pass 0 pass 0}

test kinds-stack-4 {stack gate: the worst is the greatest magnitude, either order, either sign} -body {
    set out {}
    foreach pair {{0.01 -0.02} {-0.02 0.01} {-0.01 0.02} {0.02 -0.01}} {
        set checks [dict create a [dict create err [lindex $pair 0]] b [dict create err [lindex $pair 1]]]
        lappend out [lindex [dict get [otis::learn::stack_verdict $checks] worst] 1]
    }
    set out
} -result {-0.02 -0.02 0.02 0.02}

test kinds-stack-5 {stack gate on no stacks, or on an error that is not a number: OTIS GATE 107} -body {
    list [::otis_test::code {otis::learn::stack_verdict {}}] \
        [::otis_test::code {otis::learn::stack_verdict [dict create a [dict create err NaN]]}] \
        [::otis_test::code {otis::learn::stack_verdict [dict create a [dict create err -Inf]]}]
} -result {{OTIS GATE 107} {OTIS GATE 107} {OTIS GATE 107}}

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

cleanupTests
