# gates.test -- S4.1 (surrogate against direct ngspice .op) and S4.2
# (against the kit's shipped values): the real verdicts, which fail CI
# when missed, and planted cases just past each limit on each side, for
# each term of the verdict, plus garbled and missing inputs.

source [file join [file dirname [info script]] common.tcl]

set ::C DFFHQNx1_ASAP7_75t_R
set ::L $::otis::verify::limits

# --- the real verdicts -------------------------------------------------

test gates-41.real {S4.1 on the written Liberty against the direct runs passes} -body {
    set v [dict get [::otis_test::pipeline] verify s41]
    list [dict get $v verdict] [llength [dict get $v points]] [dict get $v missing]
} -result {pass 8 {}}

test gates-42.real {S4.2 median against the shipped values passes, per flavour and over all} -body {
    set v [dict get [::otis_test::pipeline] verify s42]
    list [dict get $v verdict] [lsort [dict keys [dict get $v medians]]]
} -result {pass {R all}}

test gates-41.values {the direct values are the cell's leakage: 100 to 300 pW a state (a factor 2 or 1000 off fails)} -body {
    set bad {}
    foreach p [dict get [::otis_test::pipeline] verify s41 points] {
        set d [dict get $p direct]
        if {$d < 100 || $d > 300} {lappend bad $p}
    }
    set bad
} -result {}

test gates-28.parts {S2.8: both parts of each direct value; the inputs part is 0 where no input is high} -body {
    set bad {}
    dict for {cell items} [dict get [::otis_test::pipeline] verify direct] {
        foreach item $items {
            lassign $item state r
            set high [expr {[dict get $state CLK] || [dict get $state D]}]
            set sum [expr {[dict get $r vdd] + [dict get $r inputs]}]
            if {abs($sum - [dict get $r power]) > 1e-9} {lappend bad sum $state}
            if {!$high && [dict get $r inputs] != 0} {lappend bad zero $state}
            if {$high && [dict get $r inputs] <= 0} {lappend bad positive $state}
        }
    }
    set bad
} -result {}

test gates-res {the direct read-out difference between the VDD side and the 0 V side is below the 1 pW term} -body {
    expr {[dict get [::otis_test::pipeline] verify resolution_pW] < [dict get $::L s41_abs_pW]}
} -result 1

test gates-clp {cell_leakage_power is the mean of the direct values within the S4.1 limit} -body {
    set v [dict get [::otis_test::pipeline] verify s41]
    set sum 0.0
    foreach p [dict get $v points] {set sum [expr {$sum + [dict get $p direct]}]}
    set mean [expr {$sum / [llength [dict get $v points]]}]
    set lib [otis::liberty::read [::otis_test::lib]]
    set clp [expr {[dict get $lib cells $::C cell_leakage_power] * [dict get $lib scale_pW]}]
    expr {abs($clp - $mean) <= [dict get $::L s41_rel] * $mean}
} -result 1

test gates-noshipped {S4.2 without the shipped Liberty (FLOW_HOME elsewhere): an error} -setup {
    ::otis_test::pipeline
    set save $::env(FLOW_HOME)
    set ::env(FLOW_HOME) /nonexistent
} -body {
    otis::verify::kit_pairs [otis::verify::entries [::otis_test::lib] [list $::C]] tt
} -cleanup {
    set ::env(FLOW_HOME) $save
} -returnCodes error -match glob -result {OTIS-13:*}

# --- S4.1 planted cases ------------------------------------------------
# Eight states, direct values 150 pW; the surrogate equals them but for
# one state.  DIRECT is cell -> key -> value.

proc ::planted41 {which factor {base 150.0}} {
    set entries {}
    set direct [dict create]
    foreach st [otis::predict::states {CLK D QN}] {
        set k [otis::verify::key $st]
        set d $base
        dict set direct $::C $k $d
        set s [expr {$k eq $which ? $d * $factor : $d}]
        lappend entries [dict create cell $::C when [otis::liberty::when_of {CLK D QN} $st] state $st value $s]
    }
    return [otis::verify::s41 $entries $direct]
}
set ::K {CLK=1 D=0 QN=1}
set ::rel [dict get $::L s41_rel]

test gates-41.high {one state alone just past +5% fails} -body {
    set v [planted41 $::K [expr {1 + $::rel * 1.002}]]
    list [dict get $v verdict] [dict get $v misses]
} -result {fail 1}
test gates-41.low {one state alone just past -5% fails} -body {
    set v [planted41 $::K [expr {1 - $::rel * 1.002}]]
    list [dict get $v verdict] [dict get $v misses]
} -result {fail 1}
test gates-41.inside {one state just inside +5% and one just inside -5% pass} -body {
    list [dict get [planted41 $::K [expr {1 + $::rel * 0.998}]] verdict] \
         [dict get [planted41 $::K [expr {1 - $::rel * 0.998}]] verdict]
} -result {pass pass}
test gates-41.abs {the 1 pW term: at 10 pW, +1.01 pW and -1.01 pW fail, +0.99 pW passes} -body {
    list [dict get [planted41 $::K 1.101 10.0] verdict] \
         [dict get [planted41 $::K 0.899 10.0] verdict] \
         [dict get [planted41 $::K 1.099 10.0] verdict]
} -result {fail fail pass}
test gates-41.worst {worst is the error of greatest magnitude, whichever sign, in either order} -body {
    set a {}
    set b {}
    set direct [dict create]
    set i 0
    foreach st [otis::predict::states {CLK D QN}] {
        set k [otis::verify::key $st]
        dict set direct $::C $k 100.0
        set f [expr {$i == 1 ? 0.97 : ($i == 6 ? 1.02 : 1.0)}]
        set g [expr {$i == 1 ? 1.02 : ($i == 6 ? 0.97 : 1.0)}]
        lappend a [dict create cell $::C when w state $st value [expr {100 * $f}]]
        lappend b [dict create cell $::C when w state $st value [expr {100 * $g}]]
        incr i
    }
    list [format %.3f [dict get [otis::verify::s41 $a $direct] worst value]] \
         [format %.3f [dict get [otis::verify::s41 $b $direct] worst value]]
} -result {-0.030 -0.030}
test gates-41.missing {a state with no entry fails the verdict even when every value is right} -body {
    set v [planted41 none 1.0]
    set entries [lrange [dict get [planted41 none 1.0] points] 0 end]
    set e2 {}
    foreach st [lrange [otis::predict::states {CLK D QN}] 1 end] {
        lappend e2 [dict create cell $::C when w state $st value 150.0]
    }
    set direct [dict create]
    foreach st [otis::predict::states {CLK D QN}] {dict set direct $::C [otis::verify::key $st] 150.0}
    set v [otis::verify::s41 $e2 $direct]
    list [dict get $v verdict] [dict get $v misses] [dict get $v missing]
} -result {fail 0 {DFFHQNx1_ASAP7_75t_R {CLK=0 D=0 QN=0}}}
test gates-41.empty {no values: an error, not a pass} -body {
    otis::verify::s41 {} {}
} -returnCodes error -match glob -result {OTIS-66:*}
test gates-41.nan {a non-number value: an error} -body {
    otis::verify::s41 [list [dict create cell $::C when w state {CLK 0 D 0 QN 0} value nan]] \
        [dict create $::C [dict create {CLK=0 D=0 QN=0} 1.0]]
} -returnCodes error -match glob -result {OTIS-68:*}

# --- S4.1 inputs removed or garbled -------------------------------------

test gates-41.nofile {a missing Liberty: an error} -setup {::otis_test::pipeline} -body {
    otis::verify::entries /nonexistent/otis_tt.lib [list $::C]
} -returnCodes error -match glob -result {OTIS-40:*}
proc ::garbled {from to} {
    set f [open [::otis_test::lib]]
    set t [read $f]
    close $f
    set n [string first $from $t]
    if {$n < 0} {error "text '$from' not in the Liberty"}
    set t [string replace $t $n [expr {$n + [string length $from] - 1}] $to]
    set path [file join $::env(OTIS_RUN_DIR) garbled.lib]
    set f [open $path w]
    puts -nonewline $f $t
    close $f
    return $path
}
test gates-41.garbled {a garbled when in the written Liberty: an error} -body {
    otis::verify::entries [garbled {"(CLK * D * QN)"} {"(CLK * D * QQ)"}] [list $::C]
} -returnCodes error -match glob -result {OTIS-51:*}
test gates-41.nocell {a Liberty without the cell: an error} -body {
    otis::verify::entries [garbled "cell ($::C)" "cell (OTHER)"] [list $::C]
} -returnCodes error -match glob -result {OTIS-64:*}
test gates-41.nogroups {a cell whose groups relate to VSS only: an error} -body {
    set p [::otis_test::lib]
    set f [open $p]; set t [read $f]; close $f
    set t [string map {"related_pg_pin : VDD" "related_pg_pin : VSS"} $t]
    set g [file join $::env(OTIS_RUN_DIR) vss_only.lib]
    set f [open $g w]; puts -nonewline $f $t; close $f
    otis::verify::entries $g [list $::C]
} -returnCodes error -match glob -result {OTIS-65:*}

# --- direct reference: a state not held is an error, never a value -------

test gates-direct.held {a run whose storage node is not at its intended rail: an error} -setup {::otis_test::pipeline} -body {
    set rec [dict get $::otis::cells $::C]
    set state {CLK 0 D 0 QN 1}
    set nodes [otis::predict::solve_logic $rec $state]
    lassign [otis::verify::direct_deck $rec $state $nodes] deck watch vectors
    set dir [lindex [otis::decks::run [list $deck]] 0]
    # claim the opposite value for SH
    set w2 {}
    foreach w $watch {
        lassign $w v n val
        lappend w2 [list $v $n [expr {$n eq "SH" ? 1 - $val : $val}]]
    }
    otis::verify::direct_result $rec $state $dir $w2 $vectors
} -returnCodes error -match glob -result {OTIS-63:*node SH*}

test gates-direct.nosub {verify's subckt reader: an unknown cell is an error} -body {
    otis::verify::subckt_text NOCELL_ASAP7_75t_R R
} -returnCodes error -match glob -result {OTIS-61:*}

test gates-direct.text {verify's subckt text is the kit's, N-prefixed, without w=} -body {
    set t [otis::verify::subckt_text $::C R]
    list [regexp -line {^NMM24 QN SH VSS VSS nmos_rvt l=20n nfin=3$} $t] [regexp {w=} $t] \
        [llength [regexp -all -inline -line {^N} $t]]
} -result {1 0 24}

# --- S4.2 planted cases ------------------------------------------------

proc ::pairs {spec} {
    # spec: list of {flavour ours kit}
    set out {}
    foreach s $spec {
        lassign $s fl o k
        lappend out [dict create flavour $fl cell c key k ours $o kit $k]
    }
    return $out
}
set ::m [dict get $::L s42_median]
test gates-42.high {median just past +40% fails} -body {
    set o [expr {100 * (1 + $::m * 1.01)}]
    dict get [otis::verify::s42 [pairs [list {R 100 100} [list R $o 100] [list R $o 100]]]] verdict
} -result fail
test gates-42.low {median just past -40% fails} -body {
    set o [expr {100 * (1 - $::m * 1.01)}]
    dict get [otis::verify::s42 [pairs [list {R 100 100} [list R $o 100] [list R $o 100]]]] verdict
} -result fail
test gates-42.inside {median just inside 40%, each side, passes} -body {
    set hi [expr {100 * (1 + $::m * 0.99)}]
    set lo [expr {100 * (1 - $::m * 0.99)}]
    list [dict get [otis::verify::s42 [pairs [list {R 100 100} [list R $hi 100] [list R $hi 100]]]] verdict] \
         [dict get [otis::verify::s42 [pairs [list {R 100 100} [list R $lo 100] [list R $lo 100]]]] verdict]
} -result {pass pass}
test gates-42.flavour {one flavour past the limit while the overall median passes: fails} -body {
    set bad [expr {100 * (1 + $::m * 1.2)}]
    set v [otis::verify::s42 [pairs [list [list L $bad 100] [list L $bad 100] {L 100 100} \
        {R 100 100} {R 100 100} {R 100 100} {SL 100 100} {SL 100 100} {SL 100 100}]]]
    list [dict get $v verdict] [expr {[dict get $v medians all] <= $::m}] [expr {[dict get $v medians L] > $::m}]
} -result {fail 1 1}
# The overall median lies between the smallest and the largest flavour
# median, so it cannot miss alone; this checks that it is the median of
# every pair (not of one flavour, nor of the flavour medians).
test gates-42.overall {the overall median is the median of |error| over every pair} -body {
    set v [otis::verify::s42 [pairs {{L 110 100} {L 150 100} {L 100 100} {R 130 100} {R 90 100} {SL 170 100}}]]
    list [format %.3f [dict get $v medians all]] [format %.3f [dict get $v medians L]] \
         [format %.3f [dict get $v medians SL]] [dict get $v verdict]
} -result {0.200 0.100 0.700 fail}
test gates-42.empty {no pairs: an error} -body {
    otis::verify::s42 {}
} -returnCodes error -match glob -result {OTIS-66:*}
test gates-42.zero {a shipped value of 0: an error, not an infinite error} -body {
    otis::verify::s42 [pairs {{R 100 0}}]
} -returnCodes error -match glob -result {OTIS-82:*}
test gates-42.kitstate {a state the shipped Liberty lacks: an error} -setup {::otis_test::pipeline} -body {
    otis::verify::kit_pairs [list [dict create cell $::C when w state {CLK 1 D 1 QN 1 X 1} value 1.0]] tt
} -returnCodes error -match glob -result {OTIS-*}

cleanupTests
