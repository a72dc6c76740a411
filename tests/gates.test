# gates.test -- S4.1 (surrogate against direct ngspice .op), the S2.8
# check of the power's two parts (each against the direct run's part,
# within the S4.1 limit) and S4.2 (against the kit's shipped values): the
# real verdicts, which fail CI when missed, and planted cases just past
# each limit on each side, for each term of the verdict and for one item
# of several, plus garbled and missing inputs and two planted patches
# (tests/cases/faults/s28_*.patch) that double one part.  S4.9's real
# verdict on the built cells (24 flip-flops, 18 latches, 30 clock gates) is here too (its planted cases are in
# tests/explain.test).

source [file join [file dirname [info script]] common.tcl]

set ::C DFFHQNx1_ASAP7_75t_R
set ::L $::otis::verify::limits

# What otis::verify prints on the pipeline's Liberty (the deck cache makes
# its runs no ngspice run), captured once for the cases that read it.
proc ::gates_printed {} {
    if {![info exists ::gates_out]} {
        set ::gates_out [lindex [::otis_test::capture {otis::verify -lib [::otis_test::lib]}] 1]
    }
    return $::gates_out
}


# --- the real verdicts -------------------------------------------------

test gates-41.real {S4.1 on the written Liberty against the direct runs passes} -body {
    set v [dict get [::otis_test::pipeline] verify s41]
    list [dict get $v verdict] [llength [dict get $v points]] [dict get $v missing]
} -result {pass 1488 {}}

test gates-49.real {S4.9 (the split by mechanism against direct runs with the card copies) through otis::verify passes on every state of the 99 built cells, both mechanisms} -body {
    set v [dict get [::otis_test::pipeline] verify s49]
    list [dict get $v verdict] [llength [dict get $v points]] [dict get $v misses] \
        [lsort [dict keys [dict get $v worst]]]
} -result {pass 2976 0 {gate junction}}

test gates-49.slope {S4.9's slope check through otis::verify passes on the six models of the built cells} -body {
    set v [dict get [::otis_test::pipeline] verify s49_slope]
    list [dict get $v verdict] [lsort [lmap r [dict get $v rows] {dict get $r model}]]
} -result {pass {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt}}

test gates-42.real {S4.2 median against the shipped values passes, per flavour and over all} -body {
    set v [dict get [::otis_test::pipeline] verify s42]
    list [dict get $v verdict] [lsort [dict keys [dict get $v medians]]]
} -result {pass {L R SL all}}

# The kit's shipped values are an independent reference of the scale:
# the direct values of the 1488 states of the 99 built cells lie at
# 0.593 (SDFLx3_L, !CLK D !SE !SI QN) to 0.786 (DFFASRHQNx1_R, !CLK D
# RESETN !SETN !QN) of them (tt, 2026-12-17; the 660 of the 72 cells
# before the scan and set/reset flops: 0.598 to 0.772), inside 0.55 to
# 0.9; a direct value a factor 2 or 1000 off falls outside.
test gates-41.values {the direct value of every state is 0.55 to 0.9 of the kit's shipped value of that state (a factor 2 or 1000 off fails)} -body {
    ::otis_test::pipeline
    set direct [dict create]
    foreach p [dict get [::otis_test::pipeline] verify s41 points] {
        dict set direct [dict get $p cell] [dict get $p key] [dict get $p direct]
    }
    set bad {}
    set n 0
    foreach p [otis::verify::kit_pairs [otis::verify::entries [::otis_test::lib] $::otis_test::built] tt] {
        set r [expr {[dict get $direct [dict get $p cell] [dict get $p key]] / [dict get $p kit]}]
        incr n
        if {!($r >= 0.55 && $r <= 0.9)} {lappend bad [dict get $p cell] [dict get $p key] $r}
    }
    list $n $bad
} -result {1488 {}}

# The worst S4.1 error of each flavour, worked out here from the points
# (greatest magnitude, signed; spelled out, not through stats::worst),
# against what verify returns and prints.
test gates-41.flavours {verify's worst S4.1 error of each flavour is the point of greatest |error| of that flavour, signed, returned and printed} -body {
    set v [dict get [::otis_test::pipeline] verify]
    set want [dict create]
    foreach p [dict get $v s41 points] {
        regexp {_(R|L|SL)$} [dict get $p cell] -> fl
        set r [dict get $p rel]
        if {![dict exists $want $fl] || abs($r) > abs([dict get $want $fl])} {dict set want $fl $r}
    }
    set bad {}
    foreach fl {R L SL} {
        set got [dict get $v s41_flavours $fl value]
        if {$got != [dict get $want $fl]} {lappend bad "$fl: $got, not [dict get $want $fl]"}
    }
    set out [::gates_printed]
    if {![regexp -line {^S4\.1 worst error by flavour: R (\S+)% .*; L (\S+)% .*; SL (\S+)% } $out -> pr pl psl]} {
        lappend bad "no line"
    } else {
        foreach fl {R L SL} p [list $pr $pl $psl] {
            if {abs($p - 100 * [dict get $want $fl]) > 0.0051} {lappend bad "$fl printed $p"}
        }
    }
    list [lsort [dict keys [dict get $v s41_flavours]]] $bad
} -result {{L R SL} {}}

test gates-28.real {S2.8: each part of every state (VDD's, the inputs') against the direct part passes} -body {
    set v [dict get [::otis_test::pipeline] verify s28]
    set parts {}
    foreach p [dict get $v points] {dict incr parts [dict get $p part]}
    list [dict get $v verdict] $parts [dict get $v misses] [dict get $v missing]
} -result {pass {vdd 1488 inputs 1488} 0 {}}

# Where every input is low the inputs part is S2.8's empty sum (no
# input held high), 0 in the surrogate and in the direct run by that
# definition alone: no run can contradict it, so it is not judged.
# What is judged there instead is that VDD's part alone carries the
# state's power: the surrogate's VDD part, and the direct run's, against
# the power read at the low side, VDD x (the current into VSS + the
# currents into the inputs held low, each read from ngspice at its own
# 0 V source, in a run of its own), within S4.1's limit max(5%, 1 pW).
# Where an input is high the inputs part must be positive in both.
test gates-28.zero {S2.8: where every input is low, the VDD part of the surrogate and of the direct run against the direct power read at VSS and the low inputs (S4.1's limit); where an input is high, the inputs part positive in both} -body {
    set bad {}
    set nlow 0
    set nhigh 0
    dict for {cell items} [dict get [::otis_test::pipeline] verify direct] {
        foreach item $items {
            lassign $item state r
            set high 0
            dict for {pin dir} [dict get $::otis::cells $cell function pins] {
                if {$dir eq "input" && [dict get $state $pin]} {set high 1}
            }
            set s ""
            foreach rec [dict get $::otis::predicted $cell states] {
                if {[dict get $rec pins] eq $state} {set s $rec}
            }
            if {$s eq ""} {lappend bad $cell $state "no surrogate"; continue}
            if {$high} {
                incr nhigh
                foreach {who x} [list direct $r surrogate $s] {
                    if {!([dict get $x inputs] > 0)} {lappend bad $who positive $cell $state}
                }
            } else {
                incr nlow
                set low [dict get $r low_side_power]
                foreach {who x} [list direct $r surrogate $s] {
                    set v [dict get $x vdd]
                    if {abs($v - $low) > max(0.05 * abs($low), 1.0)} {lappend bad $who "VDD part $v, low side $low" $cell $state}
                }
            }
        }
    }
    list $nlow $nhigh $bad
} -result {156 1332 {}}

test gates-28.print {verify prints, for each state, the surrogate's total and parts beside the direct run's, the error and both verdicts} -setup {
    ::otis_test::pipeline
} -body {
    set out [::gates_printed]
    set v [dict get [::otis_test::pipeline] verify]
    set bad {}
    set n 0
    foreach line [split $out \n] {
        if {![regexp {^(\S+)\s+(\([^)]*\))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s+(\S+)\s+(\S+)$} \
                $line -> cell when st sv si dt dv di err ok41 ok28]} continue
        incr n
        foreach p [dict get $v s41 points] {
            if {[dict get $p cell] eq $cell && [dict get $p when] eq $when} {set k [dict get $p key]; set pt $p}
        }
        foreach r [dict get $::otis::predicted $cell states] {
            if {[otis::verify::key [dict get $r pins]] eq $k} {set s $r}
        }
        foreach item [dict get $v direct $cell] {
            if {[otis::verify::key [lindex $item 0]] eq $k} {set d [lindex $item 1]}
        }
        set want [list [dict get $pt surrogate] [dict get $s vdd] [dict get $s inputs] \
            [dict get $d power] [dict get $d vdd] [dict get $d inputs] [expr {100 * [dict get $pt rel]}]]
        foreach got [list $st $sv $si $dt $dv $di $err] w $want {
            if {abs($got - $w) > 0.0051} {lappend bad "$when: printed $got, not $w"}
        }
        if {$ok41 ne "ok" || $ok28 ne "ok"} {lappend bad "$when: $ok41 $ok28"}
    }
    # The worst values printed are the errors of greatest magnitude.
    set rels [lmap p [dict get $v s41 points] {dict get $p rel}]
    set w41 [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $rels] end]
    if {![regexp -line {^S4\.1 worst error (\S+)%} $out -> p41] || abs($p41 - 100 * $w41) > 0.0051} {
        lappend bad "S4.1 worst printed [expr {[info exists p41] ? $p41 : {nothing}}], not [expr {100 * $w41}]"
    }
    regexp -line {^S2\.8 parts .*worst VDD-part error (\S+) pW, worst inputs-part error (\S+) pW} $out -> pv pi
    foreach part {vdd inputs} got [list $pv $pi] {
        set errs [lmap p [dict get $v s28 points] {
            if {[dict get $p part] ne $part} continue
            dict get $p err_pW
        }]
        set w [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $errs] end]
        if {abs($got - $w) > 0.00051} {lappend bad "S2.8 worst $part printed $got, not $w"}
    }
    list $n $bad [regexp -line {^S2\.8 parts .*verdict: pass$} $out]
} -result {1488 {} 1}

# What verify prints for S4.9, against the points it returned: each
# cell and mechanism's worst worked out here (the error of greatest
# magnitude, signed, by a loop of this test, not through stats::worst),
# with its state and shares, and the overall worst of each mechanism.
# The planted points (both signs, both orders) are in tests/explain.test
# (s49-print-1, s49-print-2).
test gates-49.print {verify prints one S4.9 line per cell and mechanism with that pair's worst error, signed, its state and shares, and the overall line with each mechanism's worst, no share below -1 pW and the two card copies judged the card with their mechanism off (a line each)} -setup {
    ::otis_test::pipeline
} -body {
    set out [::gates_printed]
    set v [dict get [::otis_test::pipeline] verify s49]
    set labels {gate {gate tunnelling} junction junction/GIDL}
    set want [dict create]
    set all [dict create]
    set npts [dict create]
    set nok [dict create]
    foreach p [dict get $v points] {
        set cm [list [dict get $p cell] [dict get $labels [dict get $p mech]]]
        set e [dict get $p err_pW]
        dict incr npts $cm
        dict incr nok $cm [dict get $p ok]
        if {![dict exists $want $cm] || abs($e) > abs([dict get $want $cm err_pW])} {dict set want $cm $p}
        set m [dict get $p mech]
        if {![dict exists $all $m] || abs($e) > abs([dict get $all $m])} {dict set all $m $e}
    }
    set bad {}
    set seen 0
    foreach line [split $out \n] {
        if {![regexp {^  (\S+) +(gate tunnelling|junction/GIDL) +(\d+) of (\d+) states within; worst (\S+) pW at (.+) \(surrogate (\S+), direct (\S+) pW\)$} \
                $line -> cell mech k nn w key sv dv]} continue
        incr seen
        set cm [list $cell $mech]
        if {![dict exists $want $cm]} {lappend bad "$cm: not a pair of the points"; continue}
        set p [dict get $want $cm]
        if {abs($w - [dict get $p err_pW]) > 0.00051 || $key ne [dict get $p key]
                || abs($sv - [dict get $p surrogate]) > 0.00051 || abs($dv - [dict get $p direct]) > 0.00051
                || $k != [dict get $nok $cm] || $nn != [dict get $npts $cm]} {
            lappend bad "$cm: printed $w at $key ($sv, $dv; $k of $nn), not [dict get $p err_pW] at [dict get $p key]"
        }
    }
    if {![regexp -line {^S4\.9 split: worst error gate tunnelling (\S+) pW, junction/GIDL (\S+) pW; (\d+) miss\(es\) of (\d+); (\d+) state\(s\) with a share below -1 pW; (\d+) card cop\(ies\) judged, (\d+) not the card with its mechanism off; verdict: (\S+)$} $out -> wg wj miss np neg ncopies badcopies verdict]} {
        lappend bad "no overall line"
    } else {
        foreach m {gate junction} got [list $wg $wj] {
            if {abs($got - [dict get $all $m]) > 0.00051} {lappend bad "overall $m printed $got, not [dict get $all $m]"}
        }
        lappend bad {*}[expr {$miss == 0 && $np == 2976 && $neg == 0 && $ncopies == 2 && $badcopies == 0 && $verdict eq "pass" ? {} : [list "overall: $miss of $np, $neg below -1 pW, $badcopies of $ncopies copies not the card, $verdict"]}]
        # each copy's own line, and what the verdict holds of it
        set ok [llength [regexp -all -line -inline {^S4\.9 card copy, (?:gate tunnelling|junction/GIDL) off: .* is the card with .* 0 and the rest the same \(8 models, \d+ parameters, the files it reads\): ok$} $out]]
        lappend bad {*}[expr {$ok == 2 && [lsort -unique [lmap c [dict values [dict get $v copies]] {dict get $c ok}]] eq "1" ? {} : [list "copies: $ok lines ok"]}]
    }
    list $seen $bad
} -result {198 {}}

# A planted copy of the project whose predict doubles one part (the
# total left as it is): the S2.8 check misses on that part only, by
# value, and the S4.1 check of the total still passes.
proc ::fault28 {name} {
    set work [file join $::env(OTIS_RUN_DIR) faults]
    set patch [file join $::otis_test::tests cases faults $name.patch]
    set root [::otis_test::copy_project $work $patch]
    set script [string map [list @RUN@ [list [file join $root tests run]]] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells {DFFHQNx1_ASAP7_75t_R}
        otis::learn -stacks {1 2 3}
        otis::predict -states all
        set lib [otis::write_lib [file join $::env(OTIS_RUN_DIR) otis_tt.lib]]
        set r [otis::verify -lib $lib]
        puts [list s28 [dict get $r s28] s41 [dict get $r s41 verdict]]
    }]
    set r [::otis_test::run_in $root $script]
    set parts {}
    foreach p [dict get $r s28 points] {
        if {![dict get $p ok]} {lappend parts [dict get $p part]}
    }
    return [list [dict get $r s28 verdict] [lsort -unique $parts] \
        [expr {[llength $parts] > 0}] [dict get $r s41]]
}
test gates-28.fault-vdd {a copy whose predict doubles the VDD part fails the S2.8 check on the VDD part (S4.1 on the total passes)} -body {
    fault28 s28_vdd_doubled
} -result {fail vdd 1 pass}
test gates-28.fault-inputs {a copy whose predict doubles the inputs part fails the S2.8 check on the inputs part (S4.1 on the total passes)} -body {
    fault28 s28_inputs_doubled
} -result {fail inputs 1 pass}
test gates-28.fault-first-line {each S2.8 patch says in its first line that it is a deliberate test bug} -body {
    set bad {}
    set files [glob -directory [file join $::otis_test::tests cases faults] s28_*.patch]
    foreach f $files {
        set ch [open $f]
        set first [gets $ch]
        close $ch
        if {![string match "DELIBERATE TEST BUG*" $first]} {lappend bad [file tail $f]}
    }
    list [llength $files] $bad
} -result {2 {}}

# Each state is run twice, read at the high side (the power and its
# parts) and at the low side; over the 99 built cells the two reads
# differ by at most 0.22 pW on R cells (SDFHx1_R, CLK D !SE !SI !QN), 1.29
# pW on L cells and 139 pW (0.17%, ICGx8DC_SL, CLK ENA !SE GCLK) on SL
# cells (tt, KLU solver, 2026-12-17; the 72 cells before the scan and
# set/reset flops: 0.20, 1.29 and 139 pW; the 24 flip-flops alone with
# Sparse: 0.11, 0.19 and 12.6 pW).
test gates-res {the power read at the low side differs from the high side's by under a tenth of the S4.1 limit, in every state} -body {
    set bad {}
    set n 0
    dict for {cell items} [dict get [::otis_test::pipeline] verify direct] {
        foreach item $items {
            lassign $item state r
            set p [dict get $r power]
            set lim [expr {0.1 * max([dict get $::L s41_rel] * $p, [dict get $::L s41_abs_pW])}]
            incr n
            if {!(abs([dict get $r low_side_power] - $p) < $lim)} {lappend bad $cell $state}
        }
    }
    list $n $bad
} -result {1488 {}}

test gates-clp {each cell's cell_leakage_power is the mean of its direct values within the S4.1 limit} -body {
    set v [dict get [::otis_test::pipeline] verify s41]
    set sums [dict create]
    foreach p [dict get $v points] {
        dict lappend sums [dict get $p cell] [dict get $p direct]
    }
    set lib [otis::liberty::read [::otis_test::lib]]
    set bad {}
    dict for {cell ds} $sums {
        set mean [expr {[tcl::mathop::+ {*}$ds] / [llength $ds]}]
        set clp [expr {[dict get $lib cells $cell cell_leakage_power] * [dict get $lib scale_pW]}]
        if {!(abs($clp - $mean) <= [dict get $::L s41_rel] * $mean)} {lappend bad $cell}
    }
    list [dict size $sums] $bad
} -result {99 {}}

test gates-noshipped {S4.2 without the shipped Liberty (FLOW_HOME elsewhere): an error} -setup {
    ::otis_test::pipeline
    set save $::env(FLOW_HOME)
    set ::env(FLOW_HOME) /nonexistent
} -body {
    otis::verify::kit_pairs [otis::verify::entries [::otis_test::lib] [list $::C]] tt
} -cleanup {
    set ::env(FLOW_HOME) $save
} -returnCodes error -errorCode {OTIS KIT 13} -match glob -result {OTIS-13:*}

# --- S2.8 planted cases --------------------------------------------------
# Eight states of one cell, direct parts VDD and IN (pW); the surrogate's
# parts equal them but for PART of state WHICH, which is set to the
# direct value + OFFSET (pW).

proc ::planted28 {which part offset {vdd 150.0} {in 2.0} {cell ""}} {
    if {$cell eq ""} {set cell $::C}
    set sur [dict create]
    set dir [dict create]
    foreach st [otis::predict::states {CLK D QN}] {
        set k [otis::verify::key $st]
        set d [dict create vdd $vdd inputs $in]
        dict set dir $cell $k $d
        if {$k eq $which} {dict set d $part [expr {[dict get $d $part] + $offset}]}
        dict set sur $cell $k $d
    }
    return [list $sur $dir]
}
proc ::verdict28 {which part offset args} {
    set v [otis::verify::parts {*}[planted28 $which $part $offset {*}$args]]
    set missed {}
    foreach p [dict get $v points] {
        if {![dict get $p ok]} {lappend missed [dict get $p key] [dict get $p part]}
    }
    return [list [dict get $v verdict] $missed]
}
set ::K {CLK=1 D=0 QN=1}
set ::rel [dict get $::L s41_rel]
set ::abs [dict get $::L s41_abs_pW]

test gates-28.vdd-rel {the VDD part of one state alone just past +5% and just past -5% fails; just inside each side passes} -body {
    list [verdict28 $::K vdd [expr {150 * $::rel * 1.002}]] \
         [verdict28 $::K vdd [expr {-150 * $::rel * 1.002}]] \
         [verdict28 $::K vdd [expr {150 * $::rel * 0.998}]] \
         [verdict28 $::K vdd [expr {-150 * $::rel * 0.998}]]
} -result [list [list fail [list $::K vdd]] [list fail [list $::K vdd]] {pass {}} {pass {}}]
test gates-28.inputs-rel {the inputs part (100 pW) of one state alone just past +5% and -5% fails; just inside passes} -body {
    list [verdict28 $::K inputs [expr {100 * $::rel * 1.002}] 150.0 100.0] \
         [verdict28 $::K inputs [expr {-100 * $::rel * 1.002}] 150.0 100.0] \
         [verdict28 $::K inputs [expr {100 * $::rel * 0.998}] 150.0 100.0] \
         [verdict28 $::K inputs [expr {-100 * $::rel * 0.998}] 150.0 100.0]
} -result [list [list fail [list $::K inputs]] [list fail [list $::K inputs]] {pass {}} {pass {}}]
test gates-28.inputs-abs {the 1 pW term on the inputs part (2 pW): +1.01 and -1.01 pW fail, +0.99 and -0.99 pW pass} -body {
    list [verdict28 $::K inputs [expr {1.01 * $::abs}]] [verdict28 $::K inputs [expr {-1.01 * $::abs}]] \
         [verdict28 $::K inputs [expr {0.99 * $::abs}]] [verdict28 $::K inputs [expr {-0.99 * $::abs}]]
} -result [list [list fail [list $::K inputs]] [list fail [list $::K inputs]] {pass {}} {pass {}}]
test gates-28.vdd-abs {the 1 pW term on the VDD part (10 pW): +1.01 and -1.01 pW fail, +0.99 and -0.99 pW pass} -body {
    list [verdict28 $::K vdd [expr {1.01 * $::abs}] 10.0] [verdict28 $::K vdd [expr {-1.01 * $::abs}] 10.0] \
         [verdict28 $::K vdd [expr {0.99 * $::abs}] 10.0] [verdict28 $::K vdd [expr {-0.99 * $::abs}] 10.0]
} -result [list [list fail [list $::K vdd]] [list fail [list $::K vdd]] {pass {}} {pass {}}]
test gates-28.cell-missing {one cell of two without the surrogate's parts fails, the other cell's states all pass} -body {
    lassign [planted28 none vdd 0] sur dir
    lassign [planted28 none vdd 0 150.0 2.0 OTHER_CELL] sur2 dir2
    set v [otis::verify::parts $sur [dict merge $dir $dir2]]
    list [dict get $v verdict] [dict get $v misses] [llength [dict get $v points]] \
        [lsort -unique [lmap {c k} [dict get $v missing] {set c}]] [expr {[llength [dict get $v missing]] / 2}]
} -result {fail 0 16 OTHER_CELL 8}
test gates-28.cell-one {one state of one cell of two past the limit fails, naming it} -body {
    lassign [planted28 none vdd 0] sur dir
    lassign [planted28 $::K inputs 1.5 150.0 2.0 OTHER_CELL] sur2 dir2
    set v [otis::verify::parts [dict merge $sur $sur2] [dict merge $dir $dir2]]
    set missed {}
    foreach p [dict get $v points] {
        if {![dict get $p ok]} {lappend missed [dict get $p cell] [dict get $p key] [dict get $p part]}
    }
    list [dict get $v verdict] $missed
} -result [list fail [list OTHER_CELL $::K inputs]]
test gates-28.nodirect {a surrogate state with no direct run: an error} -body {
    lassign [planted28 none vdd 0] sur dir
    dict unset dir $::C $::K
    otis::verify::parts $sur $dir
} -returnCodes error -errorCode {OTIS GATE 67} -match glob -result {OTIS-67:*}
test gates-28.empty {no parts on either side: an error, not a pass} -body {
    lassign [planted28 none vdd 0] sur dir
    list [catch {otis::verify::parts {} $dir} m1 o1] [dict get $o1 -errorcode] \
         [catch {otis::verify::parts $sur {}} m2 o2] [dict get $o2 -errorcode]
} -result {1 {OTIS GATE 66} 1 {OTIS GATE 66}}
test gates-28.nan {a part that is not a number, or absent, on either side: an error} -body {
    set out {}
    foreach {side val} {sur nan dir nan sur {} dir {}} {
        lassign [planted28 none vdd 0] sur dir
        if {$val eq ""} {dict unset $side $::C $::K inputs} else {dict set $side $::C $::K inputs $val}
        catch {otis::verify::parts $sur $dir} m o
        lappend out [dict get $o -errorcode]
    }
    set out
} -result {{OTIS GATE 68} {OTIS GATE 68} {OTIS GATE 68} {OTIS GATE 68}}
# Worst of each part: the error of greatest magnitude, signed.  In case A
# it is negative (-3 pW beside +2 pW), in case B positive (+3 pW beside
# -2 pW), each in both orders of the states; min or max in its place
# fails one case.
test gates-28.worst {the worst error of each part is the one of greatest magnitude, positive or negative, in either order} -body {
    set out {}
    foreach {a b} {-3.0 2.0 2.0 -3.0 3.0 -2.0 -2.0 3.0} {
        foreach part {vdd inputs} {
            lassign [planted28 none vdd 0 150.0 100.0] sur dir
            set sts [otis::predict::states {CLK D QN}]
            dict set sur $::C [otis::verify::key [lindex $sts 1]] $part [expr {([dict get $dir $::C [otis::verify::key [lindex $sts 1]] $part]) + $a}]
            dict set sur $::C [otis::verify::key [lindex $sts 6]] $part [expr {([dict get $dir $::C [otis::verify::key [lindex $sts 6]] $part]) + $b}]
            lappend out [format %.1f [dict get [otis::verify::parts $sur $dir] worst $part value]]
        }
    }
    set out
} -result {-3.0 -3.0 -3.0 -3.0 3.0 3.0 3.0 3.0}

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
test gates-41.abs {the 1 pW term: at 10 pW, +1.01 pW and -1.01 pW fail, +0.99 pW and -0.99 pW pass} -body {
    list [dict get [planted41 $::K 1.101 10.0] verdict] \
         [dict get [planted41 $::K 0.899 10.0] verdict] \
         [dict get [planted41 $::K 1.099 10.0] verdict] \
         [dict get [planted41 $::K 0.901 10.0] verdict]
} -result {fail fail pass pass}
# Worst: in case A the error of greatest magnitude is negative (-3%
# beside +2%), in case B positive (+3% beside -2%); each case in both
# orders of the states.  A worst that took the minimum (or the maximum)
# in place of the greatest magnitude fails case B (or A).
test gates-41.worst {worst is the error of greatest magnitude, negative in one case and positive in the other, in either order} -body {
    set out {}
    foreach {fa fb} {0.97 1.02 1.02 0.97 1.03 0.98 0.98 1.03} {
        set entries {}
        set direct [dict create]
        set i 0
        foreach st [otis::predict::states {CLK D QN}] {
            set k [otis::verify::key $st]
            dict set direct $::C $k 100.0
            set f [expr {$i == 1 ? $fa : ($i == 6 ? $fb : 1.0)}]
            lappend entries [dict create cell $::C when w state $st value [expr {100 * $f}]]
            incr i
        }
        set w [dict get [otis::verify::s41 $entries $direct] worst]
        lappend out [format %.3f [dict get $w value]] [dict get $w index]
    }
    set out
} -result {-0.030 1 -0.030 6 0.030 1 0.030 6}
test gates-41.missing {a state with no entry fails the verdict even when every value is right} -body {
    set e2 {}
    foreach st [lrange [otis::predict::states {CLK D QN}] 1 end] {
        lappend e2 [dict create cell $::C when w state $st value 150.0]
    }
    set direct [dict create]
    foreach st [otis::predict::states {CLK D QN}] {dict set direct $::C [otis::verify::key $st] 150.0}
    set v [otis::verify::s41 $e2 $direct]
    list [dict get $v verdict] [dict get $v misses] [dict get $v missing]
} -result {fail 0 {DFFHQNx1_ASAP7_75t_R {CLK=0 D=0 QN=0}}}
# Two cells, each with eight states at 150 pW.  ENTRIES of a cell hold
# the surrogate's values; a cell left out of ENTRY_CELLS has none.
proc ::two_cells {entry_cells {which {}} {factor 1.0}} {
    set entries {}
    set direct [dict create]
    foreach cell [list $::C OTHER_CELL] {
        foreach st [otis::predict::states {CLK D QN}] {
            set k [otis::verify::key $st]
            dict set direct $cell $k 150.0
            if {$cell ni $entry_cells} continue
            set s [expr {[list $cell $k] eq $which ? 150.0 * $factor : 150.0}]
            lappend entries [dict create cell $cell when w state $st value $s]
        }
    }
    return [list $entries $direct]
}
test gates-41.cell-missing {one cell of two with no entry at all fails, while the other cell's states all pass} -body {
    set v [otis::verify::s41 {*}[two_cells [list $::C]]]
    list [dict get $v verdict] [dict get $v misses] [llength [dict get $v points]] \
        [lsort -unique [lmap {c k} [dict get $v missing] {set c}]] [expr {[llength [dict get $v missing]] / 2}]
} -result {fail 0 8 OTHER_CELL 8}
test gates-41.cell-control {control: both cells with every value right pass} -body {
    dict get [otis::verify::s41 {*}[two_cells [list $::C OTHER_CELL]]] verdict
} -result pass
test gates-41.cell-nodirect {entries of a cell that has no direct values: an error} -body {
    lassign [two_cells [list $::C OTHER_CELL]] entries direct
    dict unset direct OTHER_CELL
    otis::verify::s41 $entries $direct
} -returnCodes error -errorCode {OTIS GATE 67} -match glob -result {OTIS-67:*OTHER_CELL*}
test gates-41.cell-one {one state of the second of two cells just past +5% or -5% fails with one miss; just inside passes} -body {
    set out {}
    foreach f [list [expr {1 + $::rel * 1.002}] [expr {1 - $::rel * 1.002}] \
                    [expr {1 + $::rel * 0.998}] [expr {1 - $::rel * 0.998}]] {
        set v [otis::verify::s41 {*}[two_cells [list $::C OTHER_CELL] [list OTHER_CELL $::K] $f]]
        lappend out [dict get $v verdict] [dict get $v misses]
    }
    set out
} -result {fail 1 fail 1 pass 0 pass 0}
test gates-41.empty {no values: an error, not a pass} -body {
    otis::verify::s41 {} {}
} -returnCodes error -errorCode {OTIS GATE 66} -match glob -result {OTIS-66:*}
test gates-41.nan {a non-number value: an error} -body {
    otis::verify::s41 [list [dict create cell $::C when w state {CLK 0 D 0 QN 0} value nan]] \
        [dict create $::C [dict create {CLK=0 D=0 QN=0} 1.0]]
} -returnCodes error -errorCode {OTIS GATE 68} -match glob -result {OTIS-68:*}

# --- S4.1 inputs removed or garbled -------------------------------------

test gates-41.nofile {a missing Liberty: an error} -setup {::otis_test::pipeline} -body {
    otis::verify::entries /nonexistent/otis_tt.lib [list $::C]
} -returnCodes error -errorCode {OTIS LIBERTY 40} -match glob -result {OTIS-40:*}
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
} -returnCodes error -errorCode {OTIS WHEN 51} -match glob -result {OTIS-51:*}
test gates-41.nocell {a Liberty without the cell: an error} -body {
    otis::verify::entries [garbled "cell ($::C)" "cell (OTHER)"] [list $::C]
} -returnCodes error -errorCode {OTIS GATE 64} -match glob -result {OTIS-64:*}
test gates-41.nogroups {a cell whose groups relate to VSS only: an error} -body {
    set p [::otis_test::lib]
    set f [open $p]; set t [read $f]; close $f
    set t [string map {"related_pg_pin : VDD" "related_pg_pin : VSS"} $t]
    set g [file join $::env(OTIS_RUN_DIR) vss_only.lib]
    set f [open $g w]; puts -nonewline $f $t; close $f
    otis::verify::entries $g [list $::C]
} -returnCodes error -errorCode {OTIS GATE 65} -match glob -result {OTIS-65:*}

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
} -returnCodes error -errorCode {OTIS STATE 63} -match glob -result {OTIS-63:*node SH*}

test gates-direct.nosub {verify's subckt reader: an unknown cell is an error} -body {
    otis::verify::subckt_text NOCELL_ASAP7_75t_R R
} -returnCodes error -errorCode {OTIS NETLIST 61} -match glob -result {OTIS-61:*}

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
} -returnCodes error -errorCode {OTIS GATE 66} -match glob -result {OTIS-66:*}
test gates-42.zero {a shipped value of 0: an error, not an infinite error} -body {
    otis::verify::s42 [pairs {{R 100 0}}]
} -returnCodes error -errorCode {OTIS STATS 82} -match glob -result {OTIS-82:*}
test gates-42.kitstate {a state the shipped Liberty lacks: an error} -setup {::otis_test::pipeline} -body {
    otis::verify::kit_pairs [list [dict create cell $::C when w state {CLK 1 D 1 QN 1 X 1} value 1.0]] tt
} -returnCodes error -errorCode {OTIS GATE 69} -match glob -result {OTIS-69:*no value*}

# One flavour of three alone just past the 40% limit, with its errors on
# one side (ours below the kit's, or above), while the other flavours
# and the overall median pass: the verdict fails.  Just inside: passes.
proc ::one_flavour {bad factor} {
    set spec {}
    foreach fl {R L SL} {
        set o [expr {$fl eq $bad ? 100 * $factor : 100.0}]
        lappend spec [list $fl $o 100] [list $fl $o 100] [list $fl 100 100]
    }
    set v [otis::verify::s42 [pairs $spec]]
    set over {}
    dict for {fl m} [dict get $v medians] {
        if {$m > $::m} {lappend over $fl}
    }
    return [list [dict get $v verdict] $over]
}
test gates-42.flavour-low {one flavour alone, ours below the kit's, median just past 40%: fails; just inside: passes} -body {
    set out {}
    foreach fl {R L SL} {
        lappend out [one_flavour $fl [expr {1 - $::m * 1.01}]] [one_flavour $fl [expr {1 - $::m * 0.99}]]
    }
    set out
} -result {{fail R} {pass {}} {fail L} {pass {}} {fail SL} {pass {}}}
test gates-42.flavour-high {one flavour alone, ours above the kit's, median just past 40%: fails; just inside: passes} -body {
    set out {}
    foreach fl {R L SL} {
        lappend out [one_flavour $fl [expr {1 + $::m * 1.01}]] [one_flavour $fl [expr {1 + $::m * 0.99}]]
    }
    set out
} -result {{fail R} {pass {}} {fail L} {pass {}} {fail SL} {pass {}}}

# The shipped Liberty is read through kit_pairs from the kit; the pairing
# itself (shipped_pairs) takes the read Liberty of each flavour, so a
# made-up one, written here into the run folder, stands in for it.
proc ::made_up_shipped {cell} {
    set path [file join $::env(OTIS_RUN_DIR) made_up_shipped.lib]
    set f [open $path w]
    puts $f [string map [list @CELL@ $cell] {library (made_up_shipped) {
  leakage_power_unit : "1pW";
  cell (@CELL@) {
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 123.0;
      related_pg_pin : VDD;
    }
  }
}}]
    close $f
    return [otis::liberty::read $path]
}
set ::E111 [list [dict create cell $::C when w state {CLK 1 D 1 QN 1} value 150.0]]
test gates-42.shipped-control {control: a made-up shipped Liberty with the cell pairs its value} -setup {::otis_test::pipeline} -body {
    set p [lindex [otis::verify::shipped_pairs $::E111 [dict create R [made_up_shipped $::C]]] 0]
    list [dict get $p flavour] [dict get $p key] [dict get $p ours] [dict get $p kit]
} -result {R {CLK=1 D=1 QN=1} 150.0 123.0}
test gates-42.shipped-nocell {the shipped Liberty lacking the cell: an error} -setup {::otis_test::pipeline} -body {
    otis::verify::shipped_pairs $::E111 [dict create R [made_up_shipped OTHER_CELL]]
} -returnCodes error -errorCode {OTIS GATE 69} -match glob -result "OTIS-69:*no cell $::C"
test gates-42.shipped-noflavour {no shipped Liberty of the cell's flavour: an error} -setup {::otis_test::pipeline} -body {
    otis::verify::shipped_pairs $::E111 [dict create L [made_up_shipped $::C]]
} -returnCodes error -errorCode {OTIS GATE 69} -match glob -result {OTIS-69:*no shipped R Liberty*}

# --- a direct run with a wrong point count ----------------------------------
# The real run of one state is copied into the run folder, and its
# out.txt rewritten with one point fewer or one more than it has.

proc ::direct_copy {rows_of} {
    set rec [dict get $::otis::cells $::C]
    set state {CLK 0 D 1 QN 0}
    lassign [otis::verify::direct_deck $rec $state [otis::predict::solve_logic $rec $state]] deck watch vectors
    set src [lindex [otis::decks::run [list $deck]] 0]
    set f [open [file join $src out.txt]]
    set lines [split [string trim [read $f]] \n]
    close $f
    set dir [file join $::env(OTIS_RUN_DIR) direct_count]
    file delete -force $dir
    file copy $src $dir
    set f [open [file join $dir out.txt] w]
    puts $f [join [concat [lrange $lines 0 0] [{*}$rows_of [lrange $lines 1 end]]] \n]
    close $f
    return [otis::verify::direct_result $rec $state $dir $watch $vectors]
}
test gates-direct.count-control {control: the run copied unchanged reads back} -setup {::otis_test::pipeline} -body {
    lsort [dict keys [direct_copy {apply {rows {set rows}}}]]
} -result {inputs power vdd}
test gates-direct.count-fewer {a direct run with one point fewer than its deck writes: an error} -setup {::otis_test::pipeline} -body {
    direct_copy {apply {rows {lrange $rows 0 end-1}}}
} -returnCodes error -errorCode {OTIS RUN 62} -match glob -result {OTIS-62:*}
test gates-direct.count-more {a direct run with one point more than its deck writes: an error} -setup {::otis_test::pipeline} -body {
    direct_copy {apply {rows {concat $rows [lrange $rows end end]}}}
} -returnCodes error -errorCode {OTIS RUN 62} -match glob -result {OTIS-62:*}

cleanupTests
