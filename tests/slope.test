# slope.test -- the subthreshold slope of each device kind (S4.7) and its
# check against an independent gate-voltage sweep (the specification,
# S4.9, second sentence: within s49_slope_mV_dec, 2 mV/decade).
#
# ::otis::slope::from_table is tried first on tables written here with a
# known slope (currents 10^(-|Vgs|/S), n and p, with and without a
# GIDL-like term on the drain terminal), then on the kit: learn on
# DFFHQNx1_ASAP7_75t_R (nmos_rvt, pmos_rvt) at tt with -stacks {1} (its
# decks are cached), report, and check (one gate sweep deck a model,
# cached too).  The check must fail, with a numbered OTIS error, when its
# input is missing or garbled: ngspice missing or stopping short, a cut
# or garbled out.txt, a missing table; and a planted patch (the slope
# read from the drain terminal) must make its verdict fail.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::slope_test {
    variable dir [file join $::env(OTIS_RUN_DIR) slope_test]
    variable vdd 0.7
    variable nstep 56
    variable vt 0.02585

    # A table in learn's form (model gate vdd grid Id Is Ig Ig_drainframe
    # Ib) of an off device of kind KIND (n or p) whose channel current is
    # I0 x 10^(-|Vgs| x 1000 / S) x (1 - exp(-Vds/vt)) (S in mV/decade,
    # Vds the signed drain-source voltage seen along the channel: the
    # current reverses with it).  Is holds the current into the source,
    # Id the current into the drain: the channel current plus GIDL x
    # exp(|Vd - Vg| / 0.1), a GIDL-like term that rises as the drain moves
    # away from the gate (0 for none).
    proc synth {kind S {gidl 0.0} {i0 1e-11}} {
        variable vdd
        variable nstep
        variable vt
        set grid {}
        for {set i 0} {$i <= $nstep} {incr i} {lappend grid [expr {$i * $vdd / $nstep}]}
        set Is {}; set Id {}; set Z {}
        foreach vs $grid {
            set rs {}; set rd {}; set rz {}
            foreach vd $grid {
                if {$kind eq "n"} {
                    # gate 0, body 0: |Vgs| = vs; Vds = vd - vs
                    set ch [expr {$i0 * pow(10, -$vs * 1000.0 / $S) * (1 - exp(-($vd - $vs) / $vt))}]
                    lappend rs [expr {-$ch}]
                    lappend rd [expr {$ch + $gidl * exp($vd / 0.1)}]
                } else {
                    # gate VDD, body VDD: |Vgs| = vdd - vs; Vsd = vs - vd
                    set ch [expr {$i0 * pow(10, -($vdd - $vs) * 1000.0 / $S) * (1 - exp(-($vs - $vd) / $vt))}]
                    lappend rs $ch
                    lappend rd [expr {-$ch - $gidl * exp(($vdd - $vd) / 0.1)}]
                }
                lappend rz 0.0
            }
            lappend Is $rs; lappend Id $rd; lappend Z $rz
        }
        set model [expr {$kind eq "n" ? "nmos_test" : "pmos_test"}]
        return [dict create model $model nfin 1 l 2e-08 gate [expr {$kind eq "n" ? 0 : 1}] \
            vdd $vdd grid $grid Id $Id Is $Is Ig $Z Ig_drainframe $Z Ib $Z from synthetic]
    }

    # The table T with Is[r][c] set to V.
    proc set_is {t r c v} {
        set Is [dict get $t Is]
        lset Is $r $c $v
        dict set t Is $Is
        return $t
    }

    # Least squares of y on x, by the normal equations written out (not
    # the product's code): the slope dy/dx.
    proc ls {xs ys} {
        set n [llength $xs]
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach x $xs y $ys {
            set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
        }
        return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    }

    # Rows for the verdict: MODEL DIFF pairs, each sweep 60 and table 60 +
    # DIFF.
    proc rows {args} {
        set out {}
        foreach {m d} $args {
            lappend out [dict create model $m table_mV_dec [expr {60.0 + $d}] sweep_mV_dec 60.0]
        }
        return $out
    }
}

# ---- from_table on written tables ---------------------------------------

test slope-table-1 {an n table of 75 mV/decade gives 75 (1e-9 relative)} -body {
    dict get [::otis::slope::from_table [slope_test::synth n 75]] slope_mV_dec
} -match tol -result {75 1e-9}

test slope-table-2 {a p table of 75 mV/decade gives 75 (1e-9 relative)} -body {
    dict get [::otis::slope::from_table [slope_test::synth p 75]] slope_mV_dec
} -match tol -result {75 1e-9}

test slope-table-3 {read at |Vds| = 0.6 V over |Vgs| 0..0.1 V (8 steps of 12.5 mV, 9 points); the current at off is the channel current at Vgs = 0} -body {
    set out {}
    foreach kind {n p} {
        set r [::otis::slope::from_table [slope_test::synth $kind 75]]
        set want [expr {1e-11 * (1 - exp(-0.6 / $slope_test::vt))}]
        lappend out [format %.6f [dict get $r vds]] [dict get $r vgs_from] \
            [format %.6f [dict get $r vgs_to]] [dict get $r points] \
            [expr {abs([dict get $r current_at_off] / $want - 1) < 1e-9}]
    }
    set out
} -result {0.600000 0.0 0.100000 9 1 0.600000 0.0 0.100000 9 1}

test slope-table-4 {a GIDL-like term on the drain terminal (Id) only leaves the slope unchanged: Is is read} -body {
    set out {}
    foreach kind {n p} {
        set a [::otis::slope::from_table [slope_test::synth $kind 75]]
        set b [::otis::slope::from_table [slope_test::synth $kind 75 1e-16]]
        lappend out [expr {$a eq $b}]
    }
    set out
} -result {1 1}

test slope-table-5 {contrast to slope-table-4: the same tables read at the drain terminal (Id as the channel current) give a slope more than 2 mV/decade off 75} -body {
    set out {}
    foreach kind {n p} {
        set t [slope_test::synth $kind 75 1e-16]
        # The drain current with the sign of the source's channel current.
        dict set t Is [lmap r [dict get $t Id] {lmap x $r {expr {-$x}}}]
        set s [dict get [::otis::slope::from_table $t] slope_mV_dec]
        lappend out [expr {$s - 75 > 2.0}]
    }
    set out
} -result {1 1}

test slope-table-6 {a table of S doubled (150 mV/decade) gives 150, and the verdict of 150 against 75 fails} -body {
    set s [dict get [::otis::slope::from_table [slope_test::synth n 150]] slope_mV_dec]
    set sp [dict get [::otis::slope::from_table [slope_test::synth p 150]] slope_mV_dec]
    list [expr {abs($s / 150 - 1) < 1e-9}] [expr {abs($sp / 150 - 1) < 1e-9}] \
        [dict get [::otis::slope::verdict [list [dict create model m table_mV_dec $s sweep_mV_dec 75.0]]] verdict]
} -result {1 1 fail}

test slope-table-7 {the fit is least squares over all 9 points: one middle point doubled moves the slope to the value of the normal equations} -body {
    set t [slope_test::synth n 75]
    # diagonal point i = 4: source at step 4, drain at step 4 + 48
    set v [lindex [dict get $t Is] 4 52]
    set t [slope_test::set_is $t 4 52 [expr {2 * $v}]]
    set xs {}; set ys {}
    for {set i 0} {$i <= 8} {incr i} {
        lappend xs [expr {log10(-[lindex [dict get $t Is] $i [expr {$i + 48}]])}]
        lappend ys [lindex [dict get $t grid] $i]
    }
    set want [expr {-1000 * [slope_test::ls $xs $ys]}]
    set got [dict get [::otis::slope::from_table $t] slope_mV_dec]
    list [expr {abs($got / $want - 1) < 1e-9}] [expr {abs($got - 75) > 0.5}]
} -result {1 1}

test slope-table-8 {SPAN: 4 steps and 55 steps read 75 as well; 0, 56, 1.5, -1 and x leave the grid: VALUE 96} -body {
    set t [slope_test::synth n 75]
    set out {}
    foreach span {4 55} {
        set r [::otis::slope::from_table $t $span]
        lappend out [expr {abs([dict get $r slope_mV_dec] / 75 - 1) < 1e-9}] [dict get $r points]
    }
    foreach span {0 56 1.5 -1 x} {
        lappend out [::otis_test::code {::otis::slope::from_table $t $span}]
    }
    set out
} -result {1 5 1 56 {OTIS VALUE 96} {OTIS VALUE 96} {OTIS VALUE 96} {OTIS VALUE 96} {OTIS VALUE 96}}

test slope-table-9 {a table without one of the fields model gate vdd grid Is: TABLE 95; not a dict: TABLE 95} -body {
    set t [slope_test::synth n 75]
    set out {}
    foreach k {model gate vdd grid Is} {
        lappend out [::otis_test::code {::otis::slope::from_table [dict remove $t $k]}]
    }
    lappend out [::otis_test::code {::otis::slope::from_table {a b c}}]
} -result [lrepeat 6 {OTIS TABLE 95}]

test slope-table-10 {a gate that does not turn the device off: n at gate 1, p at gate 0: TABLE 95} -body {
    set n [slope_test::synth n 75]
    set p [slope_test::synth p 75]
    list [::otis_test::code {::otis::slope::from_table [dict replace $n gate 1]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $p gate 0]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $n model xmos_rvt]}]
} -result {{OTIS TABLE 95} {OTIS TABLE 95} {OTIS TABLE 95}}

test slope-table-11 {a p table read as n (model and gate relabelled: the wrong mirror) errors, and an n table read as p errors: TABLE 95} -body {
    set n [slope_test::synth n 75]
    set p [slope_test::synth p 75]
    list [::otis_test::code {::otis::slope::from_table [dict replace $p model nmos_test gate 0]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $n model pmos_test gate 1]}]
} -result {{OTIS TABLE 95} {OTIS TABLE 95}}

test slope-table-12 {one current on the diagonal zero, of the wrong sign, NaN, Inf or not a number: TABLE 95, for n and p, at the first, a middle and the last point} -body {
    set out {}
    foreach kind {n p} {
        set t [slope_test::synth $kind 75]
        foreach i {0 4 8} {
            # the diagonal point i: n (i, i + 48); p (56 - i, 8 - i)
            if {$kind eq "n"} {set r $i; set c [expr {$i + 48}]} else {set r [expr {56 - $i}]; set c [expr {8 - $i}]}
            set v [lindex [dict get $t Is] $r $c]
            foreach bad [list 0.0 [expr {-$v}] NaN Inf garbled] {
                lappend out [::otis_test::code {::otis::slope::from_table [slope_test::set_is $t $r $c $bad]}]
            }
        }
    }
    lsort -unique $out
} -result {{OTIS TABLE 95}}

test slope-table-13 {contrast to slope-table-12: the same values off the diagonal are not read (75 still)} -body {
    set t [slope_test::synth n 75]
    set t [slope_test::set_is $t 10 3 garbled]
    set t [slope_test::set_is $t 0 0 0.0]
    dict get [::otis::slope::from_table $t] slope_mV_dec
} -match tol -result {75 1e-9}

test slope-table-14 {a grid that is not 0..VDD in equal steps, rows of the wrong count or length, a grid or Is that is not a list: TABLE 95} -body {
    set t [slope_test::synth n 75]
    set g [dict get $t grid]
    list [::otis_test::code {::otis::slope::from_table [dict replace $t grid [lreplace $g 3 3 0.04]]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $t Is [lrange [dict get $t Is] 0 end-1]]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $t Is [lreplace [dict get $t Is] 5 5 [lrange [lindex [dict get $t Is] 5] 0 end-1]]]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $t grid {0.0}]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $t grid "\{0.0"]}] \
        [::otis_test::code {::otis::slope::from_table [dict replace $t Is "\{1e-12"]}]
} -result [lrepeat 6 {OTIS TABLE 95}]

test slope-table-15 {a current that rises as the gate goes further off: TABLE 95} -body {
    set t [slope_test::synth n 75]
    # the diagonal reversed: the current grows with |Vgs|
    for {set i 0} {$i <= 8} {incr i} {
        set t [slope_test::set_is $t $i [expr {$i + 48}] [expr {-1e-12 * pow(10, $i / 8.0)}]]
    }
    ::otis_test::code {::otis::slope::from_table $t}
} -result {OTIS TABLE 95}

test slope-table-16 {report on written tables: one model at two lengths is named with its length, each read from its own table; other fin counts, the on table and stacks are not read} -body {
    set saved $::otis::tables
    set a [slope_test::synth n 75]
    set b [dict replace [slope_test::synth n 90] l 3e-08]
    set p [slope_test::synth p 80]
    set ::otis::tables [dict create \
        [::otis::learn::key nmos_test 1 2e-08 0] $a \
        [::otis::learn::key nmos_test 1 2e-08 1] garbled \
        [::otis::learn::key nmos_test 2 2e-08 0] garbled \
        [::otis::learn::key nmos_test 1 3e-08 0] $b \
        [::otis::learn::key pmos_test 1 2e-08 1] $p \
        stack|nmos_test|1|2e-08|2 garbled]
    lassign [::otis_test::capture {::otis::slope::report}] r out
    set ::otis::tables $saved
    list [dict keys $r] [lmap {k v} $r {format %.6f [dict get $v slope_mV_dec]}] \
        [regexp -all -line {^OTIS-99: S4.7 subthreshold slope nmos_test l=[23]e-08: (75|90).00 mV/decade .* at \|Vds\| = 0.6 V over \|Vgs\| 0..0.1 V beyond off \(9 points} $out]
} -cleanup {
    set ::otis::tables $saved
} -result {{{nmos_test l=2e-08} {nmos_test l=3e-08} pmos_test} {75.000000 90.000000 80.000000} 2}

# ---- the verdict ------------------------------------------------------------

test slope-verdict-1 {the default bound is the limits' s49_slope_mV_dec (2 mV/decade)} -body {
    list [dict get $::otis::verify::limits s49_slope_mV_dec] \
        [dict get [::otis::slope::verdict [slope_test::rows a 0.0]] bound]
} -result {2.0 2.0}

test slope-verdict-2 {one model just past the bound above (table - sweep = bound + 1e-9) fails while the rest pass} -body {
    set v [::otis::slope::verdict [slope_test::rows a 0.5 b [expr {2.0 + 1e-9}] c -1.0 d 1.9]]
    list [dict get $v verdict] [dict get $v misses]
} -result {fail b}

test slope-verdict-3 {one model just past the bound below (table - sweep = -(bound + 1e-9)) fails while the rest pass} -body {
    set v [::otis::slope::verdict [slope_test::rows a 0.5 b -1.0 c [expr {-(2.0 + 1e-9)}] d 1.9]]
    list [dict get $v verdict] [dict get $v misses]
} -result {fail c}

test slope-verdict-4 {exactly at the bound, on either side, passes} -body {
    list [dict get [::otis::slope::verdict [slope_test::rows a 2.0 b 0.1]] verdict] \
        [dict get [::otis::slope::verdict [slope_test::rows a -2.0 b 0.1]] verdict] \
        [dict get [::otis::slope::verdict [list [dict create model a table_mV_dec 62.0 sweep_mV_dec 60.0]] 2.0] verdict]
} -result {pass pass pass}

test slope-verdict-5 {a bound given: 0.5 passes 0.5 and fails 0.5 + 1e-9} -body {
    list [dict get [::otis::slope::verdict [slope_test::rows a 0.5] 0.5] verdict] \
        [dict get [::otis::slope::verdict [slope_test::rows a [expr {0.5 + 1e-9}]] 0.5] verdict]
} -result {pass fail}

test slope-verdict-6 {the worst is the greatest |table - sweep|, in both input orders, with its sign (neither the least nor the greatest signed difference)} -body {
    set out {}
    foreach rows [list [slope_test::rows a 0.5 b -1.5 c 1.0] [slope_test::rows a -0.5 b 1.5 c -1.0]] {
        foreach order [list $rows [lreverse $rows]] {
            lappend out [dict get [::otis::slope::verdict $order] worst]
        }
    }
    set out
} -result {{b -1.5} {b -1.5} {b 1.5} {b 1.5}}

test slope-verdict-7 {the misses list every model past the bound, in input order, in both orders} -body {
    set rows [slope_test::rows a 3.0 b 0.1 c -2.5]
    list [dict get [::otis::slope::verdict $rows] misses] \
        [dict get [::otis::slope::verdict [lreverse $rows]] misses] \
        [dict get [::otis::slope::verdict [lreverse $rows]] worst]
} -result {{a c} {c a} {a 3.0}}

test slope-verdict-8 {no rows, a value that is not a number (text, NaN, Inf, empty), a row without a field, a bad bound: GATE 98} -body {
    set out [list [::otis_test::code {::otis::slope::verdict {}}]]
    foreach bad {abc NaN Inf {}} {
        lappend out [::otis_test::code {::otis::slope::verdict [list \
            [dict create model a table_mV_dec 60 sweep_mV_dec 60] \
            [dict create model b table_mV_dec $bad sweep_mV_dec 60]]}]
        lappend out [::otis_test::code {::otis::slope::verdict [list \
            [dict create model b table_mV_dec 60 sweep_mV_dec $bad]]}]
    }
    lappend out [::otis_test::code {::otis::slope::verdict [list [dict create model a table_mV_dec 60]]}]
    lappend out [::otis_test::code {::otis::slope::verdict [list {model a table_mV_dec}]}]
    lappend out [::otis_test::code {::otis::slope::verdict [slope_test::rows a 0.0] x}]
    lappend out [::otis_test::code {::otis::slope::verdict [slope_test::rows a 0.0] -1}]
    lsort -unique $out
} -result {{OTIS GATE 98}}

# ---- the kit: DFFHQNx1_ASAP7_75t_R at tt ---------------------------------------

set ::slope_test::kit_error ""
if {[catch {::otis_test::capture {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells DFFHQNx1_ASAP7_75t_R
    otis::learn -stacks {1}
}} msg]} {
    set ::slope_test::kit_error $msg
}
# The learned tables, kept for the tests that change ::otis::tables.
set ::slope_test::tables $::otis::tables

test slope-kit-0 {learn on DFFHQNx1_ASAP7_75t_R with -stacks {1} ran} -body {
    set ::slope_test::kit_error
} -result {}

test slope-kit-1 {report: the 1-fin off slope of nmos_rvt and pmos_rvt lies between 55 and 75 mV/decade; one line a model beside the reference, naming Is} -body {
    lassign [::otis_test::capture {::otis::slope::report}] r out
    set ok {}
    foreach m {nmos_rvt pmos_rvt} {
        set s [dict get $r $m slope_mV_dec]
        lappend ok $m [expr {$s >= 55 && $s <= 75}]
    }
    list [dict keys $r] $ok \
        [llength [lsearch -all -glob [split $out \n] {OTIS-99: S4.7 subthreshold slope ?mos_rvt: * mV/decade (the source current Is *"Leakage Current in Deep-Submicron CMOS Circuits", section 2.2: about 60 mV/decade ideal, 80 to 120 mV/decade typical}]]
} -result {{nmos_rvt pmos_rvt} {nmos_rvt 1 pmos_rvt 1} 2}

test slope-kit-2 {check passes: each model's table and sweep slopes within 2 mV/decade; the verdict line printed} -body {
    lassign [::otis_test::capture {::otis::slope::check}] v out
    set diffs {}
    foreach r [dict get $v rows] {
        lappend diffs [dict get $r model] [expr {abs([dict get $r table_mV_dec] - [dict get $r sweep_mV_dec]) <= 2.0}]
    }
    list [dict get $v verdict] [dict get $v misses] $diffs \
        [regexp -line {^OTIS-99: S4.9 slope: 2 model\(s\), worst table - sweep [-+][0-9.]+ mV/decade \((n|p)mos_rvt\), bound 2 mV/decade: pass$} $out] \
        [regexp -all -line {^OTIS-99: S4.9 slope (n|p)mos_rvt: table [0-9.]+ mV/decade, gate sweep [0-9.]+ mV/decade} $out]
} -result {pass {} {nmos_rvt 1 pmos_rvt 1} 1 2}

test slope-kit-3 {the sweep reads the same operating point at Vgs = 0 as the table (gate, source and body at 0 V, drain 0.6 V): the two currents agree within 1e-3; the sweep has 101 points over the same |Vgs| range} -body {
    set out {}
    foreach m {nmos_rvt pmos_rvt} g {0 1} {
        set t [dict get $::otis::tables [::otis::learn::key $m 1 2e-08 $g]]
        set r [::otis::slope::from_table $t]
        set deck [::otis::slope::sweep_deck $m 2e-08 [dict get $r vds] [dict get $r vgs_to]]
        set dir [lindex [::otis::decks::run [list $deck]] 0]
        set s [::otis::slope::from_sweep $dir $m 2e-08 [dict get $r vds] [dict get $r vgs_to]]
        lappend out $m [expr {abs([dict get $s current_at_off] / [dict get $r current_at_off] - 1) < 1e-3}] \
            [dict get $s points] [expr {abs([dict get $s vgs_to] - [dict get $r vgs_to]) < 1e-9}]
    }
    set out
} -result {nmos_rvt 1 101 1 pmos_rvt 1 101 1}

test slope-kit-4 {the sweep deck: one device of 1 fin, source behind a 0 V ammeter, body at 0 V, drain at +VDS (n) or -VDS (p), gate from 0 to the span beyond off; bounded, with OTIS-NOCONV and quit 1} -body {
    set n [::otis::slope::sweep_deck nmos_rvt 2e-08 0.6 0.1]
    set p [::otis::slope::sweep_deck pmos_rvt 2e-08 0.6 0.1]
    list [regexp -line {^N1 d g s b nmos_rvt l=2e-08 nfin=1$} $n] [regexp -line {^vms s 0 0$} $n] \
        [regexp -line {^vb b 0 0$} $n] [regexp -line {^vdr dr 0 0.6$} $n] [regexp -line {^vdr dr 0 -0.6$} $p] \
        [regexp -line {^dc vg 0 -0.1005 -0.001$} $n] [regexp -line {^dc vg 0 0.1005 0.001$} $p] \
        [regexp -line {^pre_set num_threads=1$} $n] [regexp -line {^optran 1 1 1 0 1n 0$} $n] \
        [regexp {itl1=100 itl2=100} $n] [regexp -line {^  echo OTIS-NOCONV } $n] [regexp -line {^  quit 1$} $n]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test slope-kit-5 {sweep_deck: a model neither n nor p, a non-positive or non-numeric VDS, SPAN or L, or one beyond VDD: VALUE 96} -body {
    set out {}
    foreach args {{xmos 2e-08 0.6 0.1} {nmos_rvt 2e-08 0 0.1} {nmos_rvt 2e-08 0.6 -0.1}
        {nmos_rvt 2e-08 x 0.1} {nmos_rvt 0 0.6 0.1} {nmos_rvt 2e-08 0.8 0.1} {nmos_rvt 2e-08 0.6 0.8}} {
        lappend out [::otis_test::code {::otis::slope::sweep_deck {*}$args}]
    }
    lsort -unique $out
} -result {{OTIS VALUE 96}}

# ---- the check fails on missing or garbled input --------------------------------

namespace eval ::slope_test {
    # Run SCRIPT with OTIS_CACHE set to a fresh, empty folder (and PATH
    # prefixed with PATHDIR when given); both restored after.
    proc with_cache {script {pathdir ""}} {
        variable dir
        set cache [file join $dir cache_[clock microseconds]]
        file delete -force $cache
        file mkdir $cache
        set saved_cache $::env(OTIS_CACHE)
        set saved_path $::env(PATH)
        set ::env(OTIS_CACHE) $cache
        if {$pathdir ne ""} {set ::env(PATH) $pathdir}
        set code [catch {uplevel 1 $script} res opts]
        set ::env(OTIS_CACHE) $saved_cache
        set ::env(PATH) $saved_path
        file delete -force $cache
        return -options $opts $res
    }

    # The check's decks for the learned tables, and their real runs
    # (from the shared cache): list of {deck dir}.
    proc real_runs {} {
        set decks {}
        dict for {label t} [::otis::slope::off_tables] {
            set r [::otis::slope::from_table $t]
            lappend decks [::otis::slope::sweep_deck [dict get $t model] [dict get $t l] \
                [dict get $r vds] [dict get $r vgs_to]]
        }
        set dirs [::otis::decks::run $decks]
        return [lmap d $decks r $dirs {list $d $r}]
    }

    # Fill the (fresh) cache with the check's runs, the out.txt of run
    # number WHICH (0 nmos_rvt, 1 pmos_rvt) passed through EDIT (a command
    # prefix taking the text and returning it), the others as they are.
    proc fake_runs {runs which edit} {
        set cache [::otis::decks::cache_dir]
        set k 0
        foreach run $runs {
            lassign $run deck real
            set d [file join $cache [::otis::decks::hash $deck]]
            file mkdir $d
            foreach fn {deck.sp log} {file copy -force [file join $real $fn] [file join $d $fn]}
            set text [::otis_test::slurp [file join $real out.txt]]
            if {$k == $which} {set text [{*}$edit $text]}
            ::otis_test::spit [file join $d out.txt] $text
            close [open [file join $d done] w]
            incr k
        }
    }

    # Edits of an out.txt: the first N lines kept; line L's column C set
    # to V; lines A and B swapped.
    proc cut {n text} {join [lrange [split $text \n] 0 [expr {$n - 1}]] \n}
    proc set_cell {l c v text} {
        set lines [split $text \n]
        set cells [regexp -all -inline {\S+} [lindex $lines $l]]
        lset cells $c $v
        lset lines $l [join $cells "  "]
        join $lines \n
    }
    proc swap {a b text} {
        set lines [split $text \n]
        set x [lindex $lines $a]
        lset lines $a [lindex $lines $b]
        lset lines $b $x
        join $lines \n
    }
}

test slope-fail-1 {contrast to the failure cases: the runs copied as they are into a fresh cache pass, and no ngspice run is made (the copies are what the check reads)} -body {
    set runs [slope_test::real_runs]
    slope_test::with_cache {
        slope_test::fake_runs $runs 1 {string cat}
        set before $::otis::decks::runs
        lassign [::otis_test::capture {::otis::slope::check}] v out
        list [dict get $v verdict] [llength [dict get $v rows]] [expr {$::otis::decks::runs - $before}]
    }
} -result {pass 2 0}

test slope-fail-2 {an out.txt cut short (the last 10 points gone), of one model, the other intact: RUN 97, for each model} -body {
    set runs [slope_test::real_runs]
    set out {}
    foreach which {0 1} {
        lappend out [slope_test::with_cache {
            slope_test::fake_runs $runs $which {slope_test::cut 92}
            ::otis_test::code {::otis_test::capture {::otis::slope::check}}
        }]
    }
    set out
} -result {{OTIS RUN 97} {OTIS RUN 97}}

test slope-fail-3 {an out.txt with a garbled value (a current that is not a number): RUN 105 of the wrdata reader} -body {
    set runs [slope_test::real_runs]
    slope_test::with_cache {
        slope_test::fake_runs $runs 1 {slope_test::set_cell 50 3 9.1e-1x2}
        ::otis_test::code {::otis_test::capture {::otis::slope::check}}
    }
} -result {OTIS RUN 105}

test slope-fail-4 {an out.txt with two points swapped, a drain off its voltage, a current of the wrong sign, a column renamed: RUN 97} -body {
    set runs [slope_test::real_runs]
    set out {}
    # 0 nmos_rvt (drain at +0.6 V), 1 pmos_rvt (drain at -0.6 V); line 0
    # of out.txt is the header (v-sweep v(g) v(d) i(vms)).
    foreach {which edit} {
        0 {slope_test::swap 20 21}        1 {slope_test::swap 20 21}
        0 {slope_test::set_cell 30 2 0.59} 1 {slope_test::set_cell 30 2 -0.59}
        0 {slope_test::set_cell 40 3 -1e-12} 1 {slope_test::set_cell 40 3 1e-12}
        0 {slope_test::set_cell 0 3 i(vd)} 1 {slope_test::set_cell 0 3 i(vd)}
    } {
        lappend out [slope_test::with_cache {
            slope_test::fake_runs $runs $which $edit
            ::otis_test::code {::otis_test::capture {::otis::slope::check}}
        }]
    }
    set out
} -result [lrepeat 8 {OTIS RUN 97}]

test slope-fail-5 {a sweep that does not converge (a stand-in ngspice that prints OTIS-NOCONV and quits 1): RUN 103, never a pass} -body {
    set bin [file join $slope_test::dir bin_noconv]
    file mkdir $bin
    ::otis_test::spit [file join $bin ngspice] "#!/bin/sh\necho 'OTIS-NOCONV Vg = -0.05 V (stand-in)'\nexit 1\n"
    file attributes [file join $bin ngspice] -permissions 0755
    slope_test::with_cache {
        ::otis_test::code {::otis_test::capture {::otis::slope::check}}
    } $bin:$::env(PATH)
} -result {OTIS RUN 103}

test slope-fail-6 {a stand-in ngspice that exits 0 and writes no out.txt: RUN 103} -body {
    set bin [file join $slope_test::dir bin_silent]
    file mkdir $bin
    ::otis_test::spit [file join $bin ngspice] "#!/bin/sh\nexit 0\n"
    file attributes [file join $bin ngspice] -permissions 0755
    slope_test::with_cache {
        ::otis_test::code {::otis_test::capture {::otis::slope::check}}
    } $bin:$::env(PATH)
} -result {OTIS RUN 103}

test slope-fail-7 {ngspice not on PATH: TOOL 102} -body {
    set bin [file join $slope_test::dir bin_empty]
    file mkdir $bin
    slope_test::with_cache {
        ::otis_test::code {::otis_test::capture {::otis::slope::check}}
    } $bin
} -result {OTIS TOOL 102}

test slope-fail-8 {a missing table: the 1-fin off table of one model gone (the other there), no device table at all, stack tables only: TABLE 95, for check and report} -body {
    set out {}
    set t $::slope_test::tables
    foreach tables [list \
        [dict remove $t [::otis::learn::key nmos_rvt 1 2e-08 0]] \
        [dict remove $t [::otis::learn::key pmos_rvt 1 2e-08 1]] \
        {} \
        [dict create stack|nmos_rvt|1|2e-08|2 {}]] {
        set ::otis::tables $tables
        lappend out [::otis_test::code {::otis_test::capture {::otis::slope::check}}] \
            [::otis_test::code {::otis_test::capture {::otis::slope::report}}]
    }
    set ::otis::tables $t
    lsort -unique $out
} -cleanup {
    set ::otis::tables $::slope_test::tables
} -result {{OTIS TABLE 95}}

test slope-fail-9 {a learned off table with a garbled current on its diagonal: TABLE 95 from check} -body {
    set t $::slope_test::tables
    set key [::otis::learn::key pmos_rvt 1 2e-08 1]
    dict set ::otis::tables $key [slope_test::set_is [dict get $t $key] 52 4 garbled]
    ::otis_test::code {::otis_test::capture {::otis::slope::check}}
} -cleanup {
    set ::otis::tables $::slope_test::tables
} -result {OTIS TABLE 95}

test slope-fail-10 {one model's learned table tilted to a slope 3 mV/decade below (nmos_rvt) or above (pmos_rvt) its own, the other as learned: the check fails on that model alone, on that side} -body {
    set out {}
    foreach m {nmos_rvt pmos_rvt} g {0 1} dS {-3.0 3.0} {
        set ::otis::tables $::slope_test::tables
        set key [::otis::learn::key $m 1 2e-08 $g]
        set t [dict get $::otis::tables $key]
        set S [dict get [::otis::slope::from_table $t] slope_mV_dec]
        # log10 I + c |Vgs| turns a slope S into S + dS; |Vgs| of row r is
        # grid[r] for n (gate at 0 V), VDD - grid[r] for p (gate at VDD).
        set c [expr {1000.0 / $S - 1000.0 / ($S + $dS)}]
        set Is {}
        foreach row [dict get $t Is] v [dict get $t grid] {
            set vgs [expr {$g ? [dict get $t vdd] - $v : $v}]
            lappend Is [lmap x $row {expr {$x * pow(10, $c * $vgs)}}]
        }
        dict set ::otis::tables $key Is $Is
        lassign [::otis_test::capture {::otis::slope::check}] v
        lassign [dict get $v worst] wm wd
        lappend out [dict get $v verdict] [dict get $v misses] $wm \
            [expr {$dS < 0 ? $wd < -2.0 : $wd > 2.0}]
    }
    set out
} -cleanup {
    set ::otis::tables $::slope_test::tables
} -result {fail nmos_rvt nmos_rvt 1 fail pmos_rvt pmos_rvt 1}

# ---- a planted patch: the slope read at the drain terminal ------------------
# (measured here: from the drain terminal, nmos_rvt reads about 251
# mV/decade at |Vds| = 0.6 V, pmos_rvt 60.5; from the source, 60.7 and
# 60.0)

test slope-fault-0 {the patch says in its first line that it is a deliberate test bug} -body {
    string match {DELIBERATE TEST BUG*} [lindex [split [::otis_test::slurp \
        [file join $::otis_test::tests cases faults s49_slope_drain.patch]] \n] 0]
} -result 1

test slope-fault-1 {with the slope read from the drain terminal (GIDL included), the check fails: nmos_rvt's table slope lies more than 2 mV/decade above its sweep (pmos_rvt's drain carries little GIDL here: about 60.5 against 60.0 mV/decade, within the bound)} -body {
    set root [::otis_test::copy_project [file join $slope_test::dir faults] \
        [file join $::otis_test::tests cases faults s49_slope_drain.patch]]
    set script [string map [list @RUN@ [list [file join $root tests run]]] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells DFFHQNx1_ASAP7_75t_R
        otis::learn -stacks {1}
        set v [::otis::slope::check]
        puts [list verdict [dict get $v verdict] misses [dict get $v misses] \
            above [lmap r [dict get $v rows] {expr {[dict get $r table_mV_dec] - [dict get $r sweep_mV_dec] > 2.0}}]]
    }]
    ::otis_test::run_in $root $script
} -result {verdict fail misses nmos_rvt above {1 0}}

cleanupTests
