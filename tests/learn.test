# learn.test -- otis::learn (S2.3) and the deck machinery under it:
# the deck cache, ngspice failures and what bounds a run (S2.9), the
# wrdata reader, the fin check, and physical checks of the learned
# device tables.
#
# The pipeline (::otis_test::pipeline in tests/common.tcl: the S1
# session on the cells CI builds, at tt) runs first; its ngspice runs are
# cached in $OTIS_CACHE ($OTIS_RUN_DIR/cache unless set).  How many
# device kinds, decks and tables its learn makes is what the learn-cache
# cases assert, each in its title.  Where a model's fin check is within
# its bound, the tables of its other fin counts are the 1-fin table
# scaled (learn-fin-*).  tests/kinds.test learns every device kind of the
# kit, and compares the tables' currents with plain-source runs.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::learn_test {
    variable dir [file join $::env(OTIS_RUN_DIR) learn_test]

    # Write TEXT to a file NAME in the test folder; returns its path.
    proc write {name text} {
        variable dir
        file mkdir $dir
        set path [file join $dir $name]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }
    # The device tables of the session (keys without the stack prefix).
    proc device_tables {} {
        return [dict filter $::otis::tables script {k t} {expr {![string match stack|* $k]}}]
    }
    # Index of the grid point at V (V must be a grid point).
    proc index {grid v} {
        set i [lsearch -exact -real $grid $v]
        if {$i < 0} {
            foreach g $grid {if {abs($g - $v) < 1e-9} {return [lsearch -exact $grid $g]}}
            error "$v not on the grid"
        }
        return $i
    }
}

# The pipeline runs before any test: every test below that needs it fails
# (never skips) if it did not run.
set ::learn_test::pipeline_error ""
if {[catch {::otis_test::capture {::otis_test::pipeline}} msg]} {
    set ::learn_test::pipeline_error $msg
}

test learn-pipeline-0 {the pipeline ran} -body {
    set ::learn_test::pipeline_error
} -result {}

# ---- the cache: a second learn makes no ngspice run ---------------------------

test learn-cache-1 {the pipeline's learn: 36 decks for the 99 built cells (48 device kinds of 6 models: per model 6 decks with the card; the card copies come later, when verify's S4.9 asks), runs + cached = decks} -body {
    set s [dict get [::otis_test::pipeline] learn]
    list [dict get $s decks] [expr {[dict get $s runs] + [dict get $s cached]}] [dict get $s kinds]
} -result {36 36 48}

test learn-cache-2 {a second learn -stacks {1 2 3} makes 0 ngspice runs} -body {
    ::otis_test::pipeline
    set before $::otis::decks::runs
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3}}] s out
    list [dict get $s runs] [expr {$::otis::decks::runs - $before}] \
        [dict get $s decks] [dict get $s cached] \
        [regexp {48 device kind\(s\) of 6 model\(s\), 36 decks, 0 ngspice run\(s\) made, 36 from the cache, [0-9.]+ s} $out]
} -result {0 0 36 36 1}

# learn-cache-3 counts the ngspice processes started through a stand-in
# first on PATH that writes a line to a log, then runs ngspice itself.
test learn-cache-3 {learn into an empty cache: the runs and decks it reports equal the ngspice processes started (counted by a stand-in that logs each start) and the cache folders made (counted here); a second learn starts none and makes no folder} -setup {
    ::otis_test::pipeline
    set saved [list $::env(PATH) $::env(OTIS_CACHE)]
    set real [lindex [auto_execok ngspice] 0]
    set bin [file join $learn_test::dir bin_count]
    set log [file join $learn_test::dir ngspice_starts.log]
    set cache [file join $learn_test::dir cache_count]
    file delete -force $bin $log $cache
    file mkdir $bin
    set f [open [file join $bin ngspice] w]
    puts $f "#!/bin/sh\n# OTIS learn.test: logs each start of ngspice, then runs it\necho start >> '$log'\nexec '$real' \"\$@\""
    close $f
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$::env(PATH)
    set ::env(OTIS_CACHE) $cache
    # Lines in the log; cache folders published (each with its file done).
    proc ::learn_test::starts {log} {
        if {![file exists $log]} {return 0}
        return [llength [split [string trim [::otis_test::slurp $log]] \n]]
    }
    proc ::learn_test::folders {cache} {
        set n 0
        foreach d [glob -nocomplain -directory $cache -types d *] {
            if {[file isfile [file join $d done]] && [file isfile [file join $d out.txt]]} {incr n}
        }
        return $n
    }
} -body {
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3}}] s1 out1
    set starts1 [learn_test::starts $log]
    set folders1 [learn_test::folders $cache]
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3}}] s2 out2
    set starts2 [learn_test::starts $log]
    set folders2 [learn_test::folders $cache]
    puts "learn-cache-3: first learn: [dict get $s1 decks] decks, [dict get $s1 runs] runs reported, $starts1 ngspice starts logged, $folders1 cache folders; second: [dict get $s2 runs] runs reported, [expr {$starts2 - $starts1}] starts"
    list [expr {[dict get $s1 runs] == $starts1}] [expr {[dict get $s1 decks] == $folders1}] \
        [dict get $s1 cached] [expr {$starts1 > 0}] \
        [dict get $s2 runs] [expr {$starts2 - $starts1}] [expr {$folders2 - $folders1}] \
        [expr {[dict get $s2 cached] == $folders2}]
} -cleanup {
    lassign $saved ::env(PATH) ::env(OTIS_CACHE)
    unset -nocomplain ::auto_execs(ngspice)
    # the session's tables again, from the tests' cache
    ::otis_test::capture {otis::learn -stacks {1 2 3}}
    file delete -force $bin $log $cache
} -result {1 1 0 1 0 0 0 1}

test learn-cache-4 {tables: 48 kinds (6 models; the 99 built cells' fin counts 1 2 3 4 6 9 12, and 15 for the stacks) x 2 gate values with the card after learn; x 3 cards (the card and 2 copies) once the copies are asked for; and 6 x 4 stacks} -body {
    ::otis_test::pipeline
    ::otis_test::capture {otis::learn -stacks {1 2 3}}
    set before [dict size [learn_test::device_tables]]
    ::otis_test::capture {otis::learn::copies}
    set kinds [lsort -unique -dictionary [lmap k [dict keys [learn_test::device_tables]] {
        join [lrange [split $k |] 0 1] |
    }]]
    set models [lsort -unique [lmap k $kinds {lindex [split $k |] 0}]]
    set fins [lsort -unique -integer [lmap k $kinds {lindex [split $k |] 1}]]
    list $before [dict size [learn_test::device_tables]] \
        [llength [dict keys $::otis::tables stack|*]] [llength $kinds] $models $fins
} -result {96 288 24 48 {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt} {1 2 3 4 6 9 12 15}}

test learn-cache-5 {a new deck runs once into an empty cache, then comes from it} -setup {
    set oldcache $::env(OTIS_CACHE)
    set ::env(OTIS_CACHE) [file join $learn_test::dir cache]
    file delete -force $::env(OTIS_CACHE)
} -body {
    # A tiny deck (a divider, swept), written for this test.
    set deck "* OTIS learn.test: divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\npre_set num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\ndc v1 0 1 0.5\nwrdata out.txt v(a) v(b)\nquit\n.endc\n.end\n"
    set r0 $::otis::decks::runs
    set d1 [otis::decks::run [list $deck]]
    set r1 $::otis::decks::runs
    set d2 [otis::decks::run [list $deck $deck]]
    set r2 $::otis::decks::runs
    set data [otis::decks::read_wrdata [file join [lindex $d1 0] out.txt] 3]
    list [expr {$r1 - $r0}] [expr {$r2 - $r1}] [expr {$d2 eq [list {*}$d1 {*}$d1]}] \
        [file tail [lindex $d1 0]] \
        [lmap row [dict get $data rows] {expr {abs([lindex $row 2] - [lindex $row 1] / 2.0) < 1e-9}}]
} -cleanup {
    set ::env(OTIS_CACHE) $oldcache
    file delete -force [file join $learn_test::dir cache]
} -match glob -result {1 0 1 [0-9a-f]* {1 1 1}}

# ---- deck hashes ------------------------------------------------------------

test learn-hash-1 {a deck rendered in the test from the templates equals learn's, same hash, cached} -body {
    ::otis_test::pipeline
    set f [otis::learn::common_fields]
    set vdd [dict get $f VDD]
    set n $otis::learn::nstep
    set step [expr {$vdd / $n}]
    set rn $otis::learn::rn
    set gn [format %.10g [expr {1.0 / $rn}]]
    set circuits {}
    set vectors {}
    foreach gate {0 1} {
        foreach frame {s d} other {d s} {
            set t ${frame}${gate}f1
            lappend circuits [otis::decks::render frame_$frame.sp [dict create TAG $t MODEL nmos_rvt \
                NFIN 1 L 2e-08 VG [expr {$gate ? $vdd : 0.0}] GN $gn RN $rn]]
            lappend vectors i(vm${frame}_$t) i(eg_$t) v(${other}_$t)
        }
    }
    set f [dict merge $f [dict create MODEL nmos_rvt L 2e-08 NFINS 1 VB 0.0 GN $gn RN $rn \
        STEP [format %.10g $step] NSTEP $n NPOINTS [expr {$n + 1}] \
        VDDSTOP [format %.10g [expr {$vdd + $step / 2}]] CIRCUITS [join $circuits \n] VECTORS [join $vectors " "]]]
    set mine [otis::decks::render device.sp $f]
    set learns [otis::learn::device_deck nmos_rvt 2e-08 1 $n]
    list [expr {$mine eq $learns}] [expr {[otis::decks::hash $mine] eq [otis::decks::hash $learns]}] \
        [file isfile [file join [otis::decks::cache_dir] [otis::decks::hash $mine] done]]
} -result {1 1 1}

test learn-hash-2 {the same deck on another grid has a different hash, not cached} -body {
    ::otis_test::pipeline
    set a [otis::learn::device_deck nmos_rvt 2e-08 1 $otis::learn::nstep]
    set b [otis::learn::device_deck nmos_rvt 2e-08 1 13]
    list [expr {[otis::decks::hash $a] ne [otis::decks::hash $b]}] [string length [otis::decks::hash $b]] \
        [file exists [file join [otis::decks::cache_dir] [otis::decks::hash $b]]]
} -result {1 64 0}

test learn-hash-3 {one character more in a deck changes its hash} -body {
    set a [otis::decks::hash "* deck\n.end\n"]
    set b [otis::decks::hash "* deck \n.end\n"]
    list [expr {$a ne $b}] [expr {$a eq [otis::decks::hash "* deck\n.end\n"]}]
} -result {1 1}

test learn-render-1 {a field left unfilled is an error} -body {
    ::otis_test::code {otis::decks::render device.sp {MODEL nmos_rvt}}
} -result {OTIS DECK 101}

# ---- a card changed in place (issue 23) --------------------------------------------
# A card given by path, changed in place between two learns into the same
# run folder: every deck that reads it is a new deck (its hash covers the
# card's content), so learn runs ngspice again; the model changed gets new
# tables, the model left alone the same ones; a direct deck of verify
# that reads the card is a new deck too.

# The two learns of learn-card-edit-1, in a proc of their own (its
# names stay out of the tests' global scope) and with the session put
# back as it was after (the pipeline's tables are read by later cases).
proc ::learn_test::card_edit {card} {
    set cell DFFHQNx1_ASAP7_75t_R
    set saved [dict create]
    foreach v {corner cells tables predicted left_out learn_stats written} {
        dict set saved $v [set ::otis::$v]
    }
    try {
        foreach round {before after} {
            if {$round eq "after"} {
                set t [::otis_test::slurp $card]
                set n [regsub {(\.model pmos_rvt .*?phig\s*=\s*)4\.8108} $t {\14.7608} t]
                if {$n != 1} {error "the card copy has no pmos_rvt phig 4.8108"}
                ::otis_test::spit $card $t
            }
            ::otis_test::capture {
                otis::corner mine -models $card -vdd 0.7 -temp 25
                otis::cells [list $cell]
                set r [otis::learn -stacks {1 2 3}]
            }
            set runs($round) [dict get $r runs]
            foreach model {nmos_rvt pmos_rvt} gate {0 1} {
                # the off table's source current at Vs = 0, Vd = VDD
                set tab [dict get $::otis::tables [otis::learn::key $model 1 2e-08 $gate]]
                set is($round,$model) [lindex [dict get $tab Is] 0 end]
            }
            set rec [dict get $::otis::cells $cell]
            set st [lindex [otis::netlist::cell_states [dict get $rec function]] 0]
            set deck($round) [lindex [otis::verify::direct_deck $rec $st [otis::predict::solve_logic $rec $st] VDD] 0]
            set hash($round) [otis::decks::hash $deck($round)]
            # a deck of learn: the same text, its run in the cache under
            # the hash of this round's card
            set ldeck($round) [otis::learn::device_deck nmos_rvt 2e-08 1 $otis::learn::nstep]
            set lhash($round) [otis::decks::hash $ldeck($round)]
            set ldone($round) [file isfile [file join [otis::decks::cache_dir] $lhash($round) done]]
        }
    } finally {
        dict for {v x} $saved {set ::otis::$v $x}
        ::otis::predict::begin
    }
    set dp [expr {abs($is(after,pmos_rvt) / $is(before,pmos_rvt) - 1.0)}]
    set dn [expr {abs($is(after,nmos_rvt) / $is(before,nmos_rvt) - 1.0)}]
    puts [format "learn-card-edit-1: pmos_rvt off Is at Vds = VDD %+.1f%%, nmos_rvt %.2e; runs %d then %d" \
        [expr {100.0 * ($is(after,pmos_rvt) / $is(before,pmos_rvt) - 1.0)}] $dn $runs(before) $runs(after)]
    return [list [expr {$ldeck(before) eq $ldeck(after)}] [expr {$lhash(before) ne $lhash(after)}] \
        $ldone(before) $ldone(after) [expr {$dp > 0.2}] [expr {$dn < 1e-9}] \
        [expr {$deck(before) eq $deck(after)}] [expr {$hash(before) ne $hash(after)}]]
}

test learn-card-edit-1 {pmos_rvt's phig changed in a card copy between two learns (same path, same run folder): learn's decks, the same text, have new hashes and their runs are in the cache under them (run then, or by an earlier run of the same card); pmos_rvt's off table moves by more than 20%, nmos_rvt's stays within 1e-9; verify's direct deck of a state, the same text, has a new hash} -setup {
    set cdir [file join $learn_test::dir card_edit]
    file delete -force $cdir
    file mkdir $cdir
    file copy [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_TT.pm] [file join $cdir edited.pm]
} -body {
    learn_test::card_edit [file join $cdir edited.pm]
} -cleanup {
    file delete -force $cdir
} -result {1 1 1 1 1 1 1 1}

# ---- a failing ngspice run -------------------------------------------------------

test learn-run-1 {a deck that ngspice cannot run (an instance of a subckt it does not have): OTIS RUN 103, nothing cached, run again the second time} -body {
    ::otis_test::pipeline
    set deck "* OTIS learn.test: an unknown subckt, run twice\nv1 a 0 1\nx1 a 0 otis_no_such_subckt\n.control\npre_set num_threads=1\noptran 1 1 1 0 1n 0\ndc v1 0 1 0.5\nwrdata out.txt v(a)\nquit\n.endc\n.end\n"
    set h [otis::decks::hash $deck]
    set r0 $::otis::decks::runs
    set first [::otis_test::code {otis::decks::run [list $deck]}]
    set second [::otis_test::code {otis::decks::run [list $deck]}]
    list $first $second [expr {$::otis::decks::runs - $r0}] \
        [file exists [file join [otis::decks::cache_dir] $h]]
} -result {{OTIS RUN 103} {OTIS RUN 103} 2 0}

test learn-run-2 {the failure message names the deck's folder} -body {
    ::otis_test::pipeline
    set deck "* OTIS learn.test: an unknown subckt\nv1 a 0 1\nx1 a 0 otis_no_such_subckt\n.control\npre_set num_threads=1\noptran 1 1 1 0 1n 0\ndc v1 0 1 0.5\nwrdata out.txt v(a)\nquit\n.endc\n.end\n"
    catch {otis::decks::run [list $deck]} msg
    list [string match *[otis::decks::hash $deck]* $msg] \
        [file exists [file join [otis::decks::cache_dir] [otis::decks::hash $deck]]]
} -result {1 0}

test learn-run-3 {a deck that .includes a missing card: OTIS DECK 109 naming the deck and the file, before any run, nothing cached} -body {
    ::otis_test::pipeline
    set missing [file join $learn_test::dir no such folder 7nm_TT.pm]
    set deck "* OTIS learn.test: include of a missing card\n.include \"$missing\"\nv1 a 0 1\nr1 a 0 1k\n.control\npre_set num_threads=1\noptran 1 1 1 0 1n 0\ndc v1 0 1 0.5\nwrdata out.txt v(a)\nquit\n.endc\n.end\n"
    set r0 $::otis::decks::runs
    set c [catch {otis::decks::run [list $deck]} msg opts]
    list $c [dict get $opts -errorcode] [string match "*include of a missing card*$missing*" $msg] \
        [expr {$::otis::decks::runs - $r0}] [llength [glob -nocomplain -directory [otis::decks::cache_dir] -type d .tmp*]]
} -result {1 {OTIS DECK 109} 1 0 0}

# ---- read_wrdata on garbled files --------------------------------------------

test learn-wrdata-1 {control: a well-formed file is read} -body {
    set p [learn_test::write good.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 5.0e-01 -5.0e-04\n"]
    otis::decks::read_wrdata $p 3
} -result {names {v-sweep v(a) i(v1)} rows {{0.0 0.0 0.0} {5.0e-01 5.0e-01 -5.0e-04}}}

test learn-wrdata-2 {a value that is not a number} -body {
    set p [learn_test::write word.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 abc -5.0e-04\n"]
    ::otis_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-3 {a nan value} -body {
    set p [learn_test::write nan.txt " v-sweep v(a) i(v1)\n 0.0 nan 0.0\n"]
    ::otis_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-4 {a row shorter than the names} -body {
    set p [learn_test::write short.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 5.0e-01\n"]
    ::otis_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-5 {a row cut in the middle of a number} -body {
    set p [learn_test::write cut.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 5.0e-01 -5.0e-\n"]
    ::otis_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-6 {columns other than expected} -body {
    set p [learn_test::write cols.txt " v-sweep v(a)\n 0.0 0.0\n"]
    ::otis_test::code {otis::decks::read_wrdata $p 5}
} -result {OTIS RUN 105}

test learn-wrdata-7 {a missing file} -body {
    ::otis_test::code {otis::decks::read_wrdata [file join $learn_test::dir nosuch.txt] 3}
} -result {OTIS RUN 104}

# ---- the learned device tables -------------------------------------------------

test learn-table-1 {Ig from the source frame and the drain frame agree within 1e-3 where |Ig| > 1e-15} -body {
    # The gate current is read through the gate's VCVS in both frames;
    # the two frames' circuits share a deck but no node.  (With abstol
    # 1e-16 A, an earlier version of the device decks, the pmos tables
    # with the gate at VDD disagreed by up to 0.34% near 1.5e-14 A; the
    # device decks use abstol 1e-18 A.)
    ::otis_test::pipeline
    set bad {}
    dict for {key t} [learn_test::device_tables] {
        set n 0
        foreach rs [dict get $t Ig] rd [dict get $t Ig_drainframe] {
            foreach a $rs b $rd {
                if {abs($a) > 1e-15 && abs($a - $b) > 1e-3 * abs($a)} {incr n}
            }
        }
        if {$n} {lappend bad $key $n}
    }
    set bad
} -result {}

test learn-table-2 {Ig of the two frames agree within 1e-3, or within 1e-16 A, and thousands of points are compared} -body {
    ::otis_test::pipeline
    set bad {}
    set compared 0
    dict for {key t} [learn_test::device_tables] {
        set n 0
        foreach rs [dict get $t Ig] rd [dict get $t Ig_drainframe] {
            foreach a $rs b $rd {
                if {abs($a) > 1e-15} {
                    incr compared
                    if {abs($a - $b) > max(1e-3 * abs($a), 1e-16)} {incr n}
                }
            }
        }
        if {$n} {lappend bad $key $n}
    }
    # Every device table of the session, at every grid point; the n
    # tables with the gate at 0 have |Ig| above 1e-15 at most points.
    list $bad [expr {$compared > 5000}]
} -result {{} 1}

# The tables' Ib is -(Id + Is + Ig), so their sum is zero by construction
# and no case here sums them.  Ib and Ig are compared with a plain-source
# .op of the body and of the gate in tests/kinds.test (kinds-plain-3).

# ---- fin count (S2.3): the fin check, scaling, and the sweep of each count --

test learn-fin-1 {the pipeline's fin check: each model, with the card and with each card copy (learned when asked), within the stated bound 1e-4, so 2, 3 and 15 fins are scaled} -body {
    ::otis_test::pipeline
    ::otis_test::capture {otis::learn::copies}
    set s $::otis::learn_stats
    set out {}
    dict for {mlm d} [dict get $s fins] {
        lassign $mlm model l mech
        if {![dict get $d scaled] || !([dict get $d value] <= 1e-4)} {lappend out $model $mech [dict get $d value]}
    }
    lappend out [dict size [dict get $s fins]] [lsort -unique [lmap k [dict keys [dict get $s fins]] {lindex $k 0}]]
    set from {}
    foreach nfin {1 2 3 15} {
        lappend from $nfin [dict get $::otis::tables [otis::learn::key nmos_rvt $nfin 2e-08 0] from]
    }
    list $otis::learn::fin_bound $out $from
} -result {1e-4 {18 {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt}} {1 swept 2 {scaled from 1 fin} 3 {scaled from 1 fin} 15 {scaled from 1 fin}}}

test learn-fin-2 {a scaled table is nfin x the 1-fin table, term by term (a factor of 2 or an unscaled table fails)} -body {
    ::otis_test::pipeline
    set bad 0
    foreach model {nmos_rvt pmos_rvt} {
        foreach gate {0 1} {
            set t1 [dict get $::otis::tables [otis::learn::key $model 1 2e-08 $gate]]
            set t3 [dict get $::otis::tables [otis::learn::key $model 3 2e-08 $gate]]
            foreach term {Id Is Ig Ib} {
                foreach r1 [dict get $t1 $term] r3 [dict get $t3 $term] {
                    foreach a $r1 b $r3 {
                        if {abs($b - 3.0 * $a) > 1e-12 * abs($a)} {incr bad}
                    }
                }
            }
        }
    }
    set bad
} -result 0

test learn-fin-3 {scale takes only a 1-fin table} -body {
    ::otis_test::pipeline
    ::otis_test::code {otis::learn::scale [dict get $::otis::tables [otis::learn::key nmos_rvt 3 2e-08 0]] 2}
} -result {OTIS TABLE 119}

# fin_departure on made-up tables of MODEL: 1-fin currents all 1e-12 A
# (Ib too), and the n-fin tables given as departures at one point each,
# of the terminal current TERM with the gate at GATE.
proc ::learn_test::fin_tables {departures {model nmos_rvt} {term Is} {gate 1}} {
    set grid {0.0 0.35 0.7}
    set one [lrepeat 3 [lrepeat 3 1e-12]]
    set out [dict create]
    foreach g {0 1} {
        dict set out 1 $g [dict create model $model grid $grid Id $one Is $one Ig $one Ib $one]
    }
    foreach {nfin dep} $departures {
        foreach g {0 1} {
            set m [lrepeat 3 [lrepeat 3 [expr {$nfin * 1e-12}]]]
            set t [dict create model $model grid $grid Id $m Is $m Ig $m Ib $m]
            if {$g == $gate} {
                lset m 2 1 [expr {$nfin * 1e-12 * (1.0 + $dep)}]
                dict set t $term $m
            }
            dict set out $nfin $g $t
        }
    }
    return $out
}

test learn-fin-4 {fin_departure: exact scaling departs by 0} -body {
    dict get [otis::learn::fin_departure [learn_test::fin_tables {2 0.0 3 0.0}]] value
} -result 0.0

test learn-fin-5 {fin_departure is the greatest departure, either fin count first, either sign} -body {
    set out {}
    foreach case {{2 2e-4 3 -5e-4} {2 -5e-4 3 2e-4} {3 2e-4 2 -5e-4} {3 -5e-4 2 2e-4}} {
        set d [otis::learn::fin_departure [learn_test::fin_tables $case]]
        lappend out [format %.3g [dict get $d value]] [dict get $d terminal] [dict get $d gate]
    }
    set out
} -result {0.0005 Is 1 0.0005 Is 1 0.0005 Is 1 0.0005 Is 1}

test learn-fin-6 {fin_departure names the fin count and the point of the greatest departure} -body {
    set d [otis::learn::fin_departure [learn_test::fin_tables {2 1e-5 9 -3e-4}]]
    list [dict get $d nfin] [dict get $d vs] [dict get $d vd]
} -result {9 0.7 0.35}

test learn-fin-7 {fin_departure: a current below the floor is judged against nfin x 1e-15 A} -body {
    set t [learn_test::fin_tables {2 0.0}]
    # 1-fin current 1e-20 A at one point; 2-fin 2e-20 + 1e-18 A there
    dict set t 1 0 Id [list [list 1e-20 1e-12 1e-12] [lrepeat 3 1e-12] [lrepeat 3 1e-12]]
    dict set t 2 0 Id [list [list [expr {2e-20 + 1e-18}] 2e-12 2e-12] [lrepeat 3 2e-12] [lrepeat 3 2e-12]]
    format %.3g [dict get [otis::learn::fin_departure $t] value]
} -result 0.0005

test learn-fin-8 {fin_departure with no fin count but 1 to compare: OTIS TABLE 119} -body {
    ::otis_test::code {otis::learn::fin_departure [learn_test::fin_tables {}]}
} -result {OTIS TABLE 119}

test learn-fin-10 {fin_departure judges Ib with the gate at the off rail (nmos 0, pmos VDD), not at the on rail; Id, Is and Ig at both} -body {
    set out {}
    foreach model {nmos_rvt pmos_rvt} {
        foreach term {Ib Id Ig} {
            foreach gate {0 1} {
                set d [otis::learn::fin_departure [learn_test::fin_tables {2 5e-4} $model $term $gate]]
                lappend out [format %.3g [dict get $d value]]
            }
        }
    }
    set out
} -result {0.0005 0 0.0005 0.0005 0.0005 0.0005 0 0.0005 0.0005 0.0005 0.0005 0.0005}

test learn-fin-11 {fin_departure of a table whose model is neither nmos nor pmos: OTIS TABLE 156} -body {
    ::otis_test::code {otis::learn::fin_departure [learn_test::fin_tables {2 0.0} xmos_rvt]}
} -result {OTIS TABLE 156}

# The fin check through learn, on a copy of the tests' cache in which the
# fin check deck's output of one model (nmos_rvt, the card) is changed:
# every other folder of the cache is a link to the tests' one.
namespace eval ::learn_test {
    # The fin check deck of MODEL with the card.
    proc check_deck {model} {
        set cn [expr {$::otis::learn::nstep / $::otis::learn::check_every}]
        return [otis::learn::device_deck $model 2e-08 $::otis::learn::fin_check $cn]
    }
    # Make the copy (for the check deck of MODEL); returns {cache folder
    # original}: the copy's cache, the check deck's folder in it, and the
    # text of its out.txt as ngspice wrote it.
    proc fin_cache {model} {
        variable dir
        set src $::env(OTIS_CACHE)
        set c [file join $dir cache_fin_plant]
        file delete -force $c
        file mkdir $c
        set h [otis::decks::hash [check_deck $model]]
        if {![file isfile [file join $src $h done]]} {error "no fin check deck of $model in $src"}
        foreach e [glob -nocomplain -directory $src -tails *] {
            if {$e ne $h} {file link -symbolic [file join $c $e] [file join $src $e]}
        }
        file mkdir [file join $c $h]
        foreach fn {deck.sp out.txt log done} {
            file copy [file join $src $h $fn] [file join $c $h $fn]
        }
        return [list $c [file join $c $h] [::otis_test::slurp [file join $src $h out.txt]]]
    }
    # Write FOLDER's out.txt: ORIGINAL with the source current of the
    # 2-fin device, gate at GATE, at check grid point (IS, ID) set to 2 x
    # the 1-fin one there x (1 + DEP); the kept departure (learn's, from
    # an earlier reading) removed.
    proc plant_departure {folder original gate is id dep} {
        set lines [split [string trimright $original \n] \n]
        set names [lindex $lines 0]
        set c2 [lsearch -exact $names i(vms_s${gate}f2)]
        set c1 [lsearch -exact $names i(vms_s${gate}f1)]
        set n1 [expr {$::otis::learn::nstep / $::otis::learn::check_every + 1}]
        set k [expr {1 + $is * $n1 + $id}]
        set row [lindex $lines $k]
        if {$c1 < 0 || $c2 < 0 || [llength $row] != [llength $names]} {error "check deck out.txt: not of its form"}
        lset row $c2 [format %.17g [expr {2.0 * [lindex $row $c1] * (1.0 + $dep)}]]
        lset lines $k " [join $row " "]"
        ::otis_test::spit [file join $folder out.txt] "[join $lines \n]\n"
        file delete {*}[glob -nocomplain -directory $folder otis_departure_*]
    }
}

test learn-fin-12 {the fin check through learn: nmos_rvt's (the card's) 2-fin source current planted at one point just past the bound 1e-4, either side, makes that model alone sweep each fin count, the other 5 models' checks scaling; just inside, all scale} -setup {
    ::otis_test::pipeline
    set saved $::env(OTIS_CACHE)
    lassign [learn_test::fin_cache nmos_rvt] cache folder original
    set ::env(OTIS_CACHE) $cache
} -body {
    set b $otis::learn::fin_bound
    set out {}
    # gate at VDD (on), Vs = 0, Vd = VDD: grid point (0, 14)
    foreach dep [list [expr {1.01 * $b}] [expr {-1.01 * $b}] [expr {0.99 * $b}] [expr {-0.99 * $b}]] {
        learn_test::plant_departure $folder $original 1 0 14 $dep
        lassign [::otis_test::capture {otis::learn -stacks {1 2 3}}] s msg
        set d ""
        set others 0
        dict for {k x} [dict get $s fins] {
            if {[lindex $k 0] eq "nmos_rvt" && [lindex $k 2] eq ""} {
                set d $x
            } elseif {[dict get $x scaled]} {
                incr others
            }
        }
        lappend out [format %.4g [expr {[dict get $d value] / $b}]] [dict get $d scaled] $others \
            [dict get $d nfin] [dict get $d gate] [dict get $d terminal] \
            [dict get $::otis::tables [otis::learn::key nmos_rvt 3 2e-08 0] from] \
            [dict get $::otis::tables [otis::learn::key pmos_rvt 3 2e-08 0] from] \
            [regexp {fin check nmos_rvt l=2e-08, nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current ([0-9.e+-]+) \(bound 1e-04\) at nfin=2 gate=1 Is, Vs=0.0000 V, Vd=0.7000 V; ([a-z 1]+)\n} $msg -> printed verdict] $printed $verdict
        unset -nocomplain printed verdict
    }
    set out
} -cleanup {
    set ::env(OTIS_CACHE) $saved
    # the session's tables again, from the tests' cache
    ::otis_test::capture {otis::learn -stacks {1 2 3}}
    file delete -force $cache
} -result {1.01 0 5 2 1 Is swept {scaled from 1 fin} 1 1.01e-04 {each fin count swept} 1.01 0 5 2 1 Is swept {scaled from 1 fin} 1 1.01e-04 {each fin count swept} 0.99 1 5 2 1 Is {scaled from 1 fin} {scaled from 1 fin} 1 9.90e-05 {other fin counts scaled from 1 fin} 0.99 1 5 2 1 Is {scaled from 1 fin} {scaled from 1 fin} 1 9.90e-05 {other fin counts scaled from 1 fin}}

test learn-fin-13 {the fin check deck's output garbled (a word for a number, a row left out, a column renamed) or missing: learn fails with an OTIS error naming the run (RUN 105, 110, 104), not a value} -setup {
    ::otis_test::pipeline
    set saved $::env(OTIS_CACHE)
    lassign [learn_test::fin_cache nmos_rvt] cache folder original
    set ::env(OTIS_CACHE) $cache
} -body {
    set lines [split [string trimright $original \n] \n]
    set word $lines
    lset word 5 [lreplace [lindex $word 5] 3 3 abc]
    set short [lreplace $lines 7 7]
    # every header line of the sweeps: the column of the 2-fin source
    # current with the gate at VDD renamed
    set renamed [split [string map {i(vms_s1f2) i(vmx_s1f2)} [string trimright $original \n]] \n]
    set out {}
    foreach {what text} [list word [join $word \n] short [join $short \n] renamed [join $renamed \n] missing ""] {
        file delete {*}[glob -nocomplain -directory $folder otis_departure_*]
        if {$what eq "missing"} {
            file delete [file join $folder out.txt]
        } else {
            ::otis_test::spit [file join $folder out.txt] $text\n
        }
        set r [catch {::otis_test::capture {otis::learn -stacks {1 2 3}}} msg opts]
        lappend out $what $r [dict get $opts -errorcode]
    }
    set out
} -cleanup {
    set ::env(OTIS_CACHE) $saved
    ::otis_test::capture {otis::learn -stacks {1 2 3}}
    file delete -force $cache
} -result {word 1 {OTIS RUN 105} short 1 {OTIS RUN 110} renamed 1 {OTIS RUN 110} missing 1 {OTIS RUN 104}}

test learn-fin-14 {with the gate at the on rail the body current departs from n x the 1-fin one by far more than the bound in every model's fin check deck (the rounding of -(Id + Is + Ig): why fin_departure judges Ib at the off rail only); at the off rail, within it} -body {
    ::otis_test::pipeline
    set cn [expr {$otis::learn::nstep / $otis::learn::check_every}]
    set out {}
    foreach model {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt} {
        set dir [lindex [otis::decks::run [list [learn_test::check_deck $model]]] 0]
        set T [otis::learn::device_tables $model 2e-08 $otis::learn::fin_check $cn $dir]
        set off [expr {[string index $model 0] eq "n" ? 0 : 1}]
        foreach gate [list $off [expr {1 - $off}]] {
            set w 0.0
            dict for {nfin bygate} $T {
                if {$nfin == 1} continue
                foreach rn [dict get $bygate $gate Ib] r1 [dict get $T 1 $gate Ib] {
                    foreach x $rn x1 $r1 {
                        set w [expr {max($w, abs($x - $nfin * $x1) / max(abs($nfin * $x1), $nfin * 1e-15))}]
                    }
                }
            }
            dict set W $model $gate $w
        }
        puts [format "learn-fin-14: %s Ib departure, gate at the off rail %.3g, at the on rail %.3g" \
            $model [dict get $W $model $off] [dict get $W $model [expr {1 - $off}]]]
        lappend out [expr {[dict get $W $model $off] <= 1e-4}] [expr {[dict get $W $model [expr {1 - $off}]] > 1e-4}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test learn-fin-9 {a fin check past its bound: learn sweeps each fin count (6 models x (a fin check, 8 fin counts, 4 stacks) = 78 decks, with the card), and the swept tables agree with the scaled ones within the measured departure} -setup {
    ::otis_test::pipeline
    set scaled [dict get $::otis::tables [otis::learn::key nmos_rvt 3 2e-08 0]]
    set saved $otis::learn::fin_bound
    set otis::learn::fin_bound 1e-12
} -body {
    lassign [::otis_test::capture {otis::learn -stacks {1 2 3}}] s out
    set swept [dict get $::otis::tables [otis::learn::key nmos_rvt 3 2e-08 0]]
    set worst 0.0
    foreach rs [dict get $scaled Id] rw [dict get $swept Id] {
        foreach a $rs b $rw {
            if {abs($a) > 3e-15} {set worst [expr {max($worst, abs($b - $a) / abs($a))}]}
        }
    }
    list [dict get $s decks] [dict get $swept from] \
        [regexp {each fin count swept} $out] [expr {$worst < 1e-4}] [expr {$worst > 0}]
} -cleanup {
    set otis::learn::fin_bound $saved
    ::otis_test::capture {otis::learn -stacks {1 2 3}}
} -result {78 swept 1 1 1}

test learn-table-6 {pmos, gate at VDD, Vs = VDD, Vd = 0: current into the source is positive, out of the drain} -body {
    ::otis_test::pipeline
    set vdd [dict get $::otis::corner vdd]
    set out {}
    foreach nfin {1 2 3} {
        set t [dict get $::otis::tables [otis::learn::key pmos_rvt $nfin 2e-08 1]]
        set g [dict get $t grid]
        set is [learn_test::index $g $vdd]
        set id [learn_test::index $g 0.0]
        lappend out [expr {[lindex [dict get $t Is] $is $id] > 0}] [expr {[lindex [dict get $t Id] $is $id] < 0}]
    }
    set out
} -result {1 1 1 1 1 1}

test learn-table-7 {nmos, gate at 0, Vs = 0, Vd = VDD: current into the drain is positive, out of the source} -body {
    ::otis_test::pipeline
    set vdd [dict get $::otis::corner vdd]
    set out {}
    foreach nfin {1 2 3} {
        set t [dict get $::otis::tables [otis::learn::key nmos_rvt $nfin 2e-08 0]]
        set g [dict get $t grid]
        set is [learn_test::index $g 0.0]
        set id [learn_test::index $g $vdd]
        lappend out [expr {[lindex [dict get $t Id] $is $id] > 0}] [expr {[lindex [dict get $t Is] $is $id] < 0}]
    }
    set out
} -result {1 1 1 1 1 1}

test learn-table-8 {off current is far below on current (gate tables not swapped)} -body {
    ::otis_test::pipeline
    set vdd [dict get $::otis::corner vdd]
    set out {}
    foreach model {nmos_rvt pmos_rvt} off {0 1} on {1 0} {
        set toff [dict get $::otis::tables [otis::learn::key $model 1 2e-08 $off]]
        set ton [dict get $::otis::tables [otis::learn::key $model 1 2e-08 $on]]
        set g [dict get $toff grid]
        set i0 [learn_test::index $g 0.0]
        set i1 [learn_test::index $g $vdd]
        # nmos: source at 0, drain at VDD; pmos: source at VDD, drain at 0
        if {$model eq "nmos_rvt"} {set rc [list $i0 $i1]} else {set rc [list $i1 $i0]}
        set a [expr {abs([lindex [dict get $toff Id] {*}$rc])}]
        set b [expr {abs([lindex [dict get $ton Id] {*}$rc])}]
        lappend out [expr {$b > 1e4 * $a}]
    }
    set out
} -result {1 1}

test learn-table-9 {the table files are saved beside the run} -body {
    ::otis_test::pipeline
    set dir [file join [otis::decks::run_dir] tt tables]
    set t [otis::table::load [file join $dir [string map {| _} [otis::learn::key nmos_rvt 3 2e-08 0]].tbl]]
    expr {[dict get $t Id] eq [dict get [dict get $::otis::tables [otis::learn::key nmos_rvt 3 2e-08 0]] Id]}
} -result 1

# ---- learn's argument and order errors ---------------------------------------

test learn-args-1 {learn -stacks {1 4} errors, naming the depth} -body {
    ::otis_test::pipeline
    list [::otis_test::code {otis::learn -stacks {1 4}}] \
        [catch {otis::learn -stacks {1 4}} msg] [string match *'4'* $msg]
} -result {{OTIS VALUE 114} 1 1}

test learn-args-2 {a failed learn leaves the tables in place} -body {
    ::otis_test::pipeline
    set n [dict size $::otis::tables]
    catch {otis::learn -stacks {1 4}}
    expr {[dict size $::otis::tables] == $n && $n > 0}
} -result 1

test learn-order-1 {learn before cells errors (fresh tclsh)} -body {
    ::otis_test::run_in $::otis_test::repo {
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        set r [catch {otis::learn -stacks {1 2 3}} msg opts]
        puts [list $r [dict get $opts -errorcode] $::otis::decks::runs]
    }
} -result {1 {OTIS ORDER 113} 0}

test learn-order-2 {learn before corner errors (fresh tclsh)} -body {
    ::otis_test::run_in $::otis_test::repo {
        package require otis
        set r [catch {otis::learn -stacks {1 2 3}} msg opts]
        puts [list $r [dict get $opts -errorcode] $::otis::decks::runs]
    }
} -result {1 {OTIS ORDER 18} 0}

file delete -force $::learn_test::dir

# ---- what bounds a run (S2.9) --------------------------------------------------

# Each deck below is new to the cache it runs in: a cache folder of its
# own, emptied first, so that it is run, never taken from the cache.
namespace eval ::learn_test {
    variable serial 0
    proc fresh_cache {} {
        variable dir
        variable serial
        incr serial
        set c [file join $dir cache_bound_$serial]
        file delete -force $c
        return $c
    }
    # A stand-in ngspice (a shell script BODY) first on PATH.
    proc standin {name body} {
        variable dir
        set bin [file join $dir bin_$name]
        file delete -force $bin
        file mkdir $bin
        set f [open [file join $bin ngspice] w]
        puts $f "#!/bin/sh\n# OTIS learn.test: a stand-in ngspice ($name)\n$body"
        close $f
        file attributes [file join $bin ngspice] -permissions 0755
        return $bin
    }
    # Run DECKS in a fresh cache with PATH led by BIN (when given) and the
    # watchdog at WD seconds.  Returns {errorcode message seconds}.
    proc bounded {decks {bin ""} {wd ""}} {
        set saved [list $::env(PATH) $::env(OTIS_CACHE) $::otis::decks::watchdog_s]
        if {$bin ne ""} {set ::env(PATH) $bin:$::env(PATH)}
        if {$wd ne ""} {set ::otis::decks::watchdog_s $wd}
        set ::env(OTIS_CACHE) [fresh_cache]
        set t0 [clock milliseconds]
        try {
            set r [catch {otis::decks::run $decks} msg opts]
        } finally {
            lassign $saved ::env(PATH) ::env(OTIS_CACHE) ::otis::decks::watchdog_s
        }
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        if {!$r} {return [list "no error" $msg $secs]}
        return [list [dict get $opts -errorcode] $msg $secs]
    }
    proc case_deck {name} {
        set f [open [file join $::otis_test::tests cases decks $name]]
        set t [read $f]
        close $f
        set c [::otis::kit::corner]
        return [string map [list @CARD@ [dict get $c models] @TEMP@ [dict get $c temp] \
            @OSDI@ [::otis::kit::osdi]] $t]
    }
}

test learn-bound-1 {a committed deck that cannot converge (no DC solution past vin = 0.55 V): OTIS RUN 103 naming the deck and the point that did not converge, by count (no watchdog), nothing cached; the deck's sweep stopped at the point before runs clean, stopped at that point fails there} -body {
    ::otis_test::pipeline
    set deck [learn_test::case_deck noconv.sp]
    # The first point of the grid 0, 0.1, ... 1 V past 0.55 V, where the
    # drive (vin / 0.55 V) x 1 mA is more than node z can carry.
    set k 0
    while {$k * 0.1 <= 0.55} {incr k}
    lassign [learn_test::bounded [list $deck]] code msg secs
    set cached [glob -nocomplain -directory [file join $learn_test::dir cache_bound_$learn_test::serial] *]
    set vin ""
    regexp {no convergence at vin = (\S+) V \(the point that did not converge\)} $msg -> vin
    # The same deck swept up to point K - 1, and up to point K.
    set runs {}
    foreach last [list [expr {$k - 1}] $k] {
        set cut [string map [list "dc vin 0 1.05 0.1" "dc vin 0 [expr {$last * 0.1 + 0.05}] 0.1" \
            "if npt < 11" "if npt < [expr {$last + 1}]"] $deck]
        if {$cut eq $deck} {error "noconv.sp: the sweep was not cut"}
        lassign [learn_test::bounded [list $cut]] c m
        set v ""
        regexp {no convergence at vin = (\S+) V} $m -> v
        lappend runs $c $v
    }
    list $code [string match "*deck 'OTIS test deck (learn.test): a node with no DC solution past vin = 0.55 V': no convergence at vin = *" $msg] \
        [expr {[string is double -strict $vin] && abs($vin - $k * 0.1) < 1e-9}] \
        [regexp {watchdog} $msg] [regexp {deck and log in } $msg] $cached \
        [lindex $runs 0] [lindex $runs 2] [expr {[string is double -strict [lindex $runs 3]] && abs([lindex $runs 3] - $k * 0.1) < 1e-9}]
} -result {{OTIS RUN 103} 1 1 0 1 {} {no error} {OTIS RUN 103} 1}

test learn-bound-2 {the device deck as it was (source driven by a VCVS), bounded: ends at once naming the point that did not converge, Vs = 0 and Vd = 0.6625 V (point 53); the first sweep alone, stopped at point 52, runs clean, stopped at point 53 fails there} -body {
    ::otis_test::pipeline
    set deck [learn_test::case_deck stall_vcvs.sp]
    lassign [learn_test::bounded [list $deck]] code msg secs
    set runs {}
    foreach last {52 53} {
        set cut [string map [list "while k <= 56" "while k <= 0" \
            "dc vvd 0 0.70625 0.0125" "dc vvd 0 [expr {$last * 0.0125 + 0.00625}] 0.0125" \
            "if npt < 57" "if npt < [expr {$last + 1}]"] $deck]
        if {$cut eq $deck} {error "stall_vcvs.sp: the sweep was not cut"}
        lassign [learn_test::bounded [list $cut]] c m
        lappend runs $c [regexp {no convergence at Vs = 0 V and Vd = 0.6625 V} $m]
    }
    list $code [regexp {no convergence at Vs = 0 V and Vd = 0.6625 V \(the point that did not converge\)} $msg] [regexp {watchdog} $msg] {*}$runs
} -result {{OTIS RUN 103} 1 0 {no error} 0 {OTIS RUN 103} 1}

test learn-bound-3 {a stand-in ngspice that sleeps: the watchdog ends it with an OTIS error, no value} -body {
    ::otis_test::pipeline
    set bin [learn_test::standin sleeps "exec sleep 600"]
    incr learn_test::serial
    lassign [learn_test::bounded [list "* OTIS learn.test: deck for a sleeping ngspice $learn_test::serial\n.end\n"] $bin 2] code msg secs
    list $code [regexp {did not end within the watchdog of 2 s and was killed} $msg] [expr {$secs < 30}]
} -result {{OTIS RUN 103} 1 1}

test learn-bound-4 {a stand-in ngspice whose child sleeps (no exec): the watchdog ends the whole process group} -body {
    ::otis_test::pipeline
    set bin [learn_test::standin child "sleep 600\necho done"]
    incr learn_test::serial
    lassign [learn_test::bounded [list "* OTIS learn.test: deck for a sleeping child $learn_test::serial\n.end\n"] $bin 2] code msg secs
    list $code [regexp {watchdog of 2 s} $msg] [expr {$secs < 30}]
} -result {{OTIS RUN 103} 1 1}

test learn-bound-5 {ngspice killed by a signal: OTIS RUN 103 naming the signal} -body {
    ::otis_test::pipeline
    set bin [learn_test::standin killed {kill -KILL $$}]
    incr learn_test::serial
    lassign [learn_test::bounded [list "* OTIS learn.test: deck for a killed ngspice $learn_test::serial\n.end\n"] $bin] code msg secs
    list $code [regexp {ngspice was killed by signal SIGKILL} $msg]
} -result {{OTIS RUN 103} 1}

test learn-bound-6 {ngspice exiting with status 3 and no output: OTIS RUN 103 naming the status} -body {
    ::otis_test::pipeline
    set bin [learn_test::standin status3 "exit 3"]
    incr learn_test::serial
    lassign [learn_test::bounded [list "* OTIS learn.test: deck for an ngspice exiting 3 $learn_test::serial\n.end\n"] $bin] code msg secs
    list $code [regexp {ngspice exited with status 3} $msg]
} -result {{OTIS RUN 103} 1}

test learn-bound-7 {a stand-in that exits 0 but writes no out.txt: OTIS RUN 103} -body {
    ::otis_test::pipeline
    set bin [learn_test::standin nothing "exit 0"]
    incr learn_test::serial
    lassign [learn_test::bounded [list "* OTIS learn.test: deck for an ngspice doing nothing $learn_test::serial\n.end\n"] $bin] code msg secs
    list $code [regexp {ngspice wrote no out.txt} $msg]
} -result {{OTIS RUN 103} 1}

test learn-bound-8 {a watchdog that is not a positive number of seconds: OTIS VALUE 106} -body {
    ::otis_test::pipeline
    set out {}
    foreach wd {0 -1 abc} {
        incr learn_test::serial
        lappend out [lindex [learn_test::bounded [list "* OTIS learn.test: never run $learn_test::serial\n.end\n"] "" $wd] 0]
    }
    set out
} -result {{OTIS VALUE 106} {OTIS VALUE 106} {OTIS VALUE 106}}

test learn-bound-9 {every template OTIS renders as a deck (each file of otis/decks with a .control section; frame_d.sp and frame_s.sp are parts of device.sp's netlist) switches the pseudo-transient operating point off and sets one thread} -body {
    set bad {}
    set decks {}
    foreach path [lsort [glob -directory [file join $::otis_test::repo otis decks] *.sp]] {
        set t [file tail $path]
        if {[regexp -line {^\.control$} [::otis_test::slurp $path]]} {
            lappend decks $t
        } elseif {$t ni {frame_d.sp frame_s.sp}} {
            lappend bad $t "no .control and not a frame"
        }
    }
    if {[llength $decks] < 6} {lappend bad "only [llength $decks] deck templates: $decks"}
    foreach t $decks {
        set text [otis::decks::template $t]
        if {![regexp -line {^optran 1 1 1 0 1n 0$} $text]} {lappend bad $t optran}
        if {![regexp -line {^pre_set num_threads=1$} $text]} {lappend bad $t threads}
    }
    set bad
} -result {}

test learn-tool-1 {no ngspice on PATH and a deck not in the cache: OTIS TOOL 102, not a value} -setup {
    set save $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    incr learn_test::serial
    set deck "* OTIS test deck that is never run, number $learn_test::serial\n.end\n"
    ::otis_test::code {otis::decks::run [list $deck]}
} -cleanup {
    set ::env(PATH) $save
} -result {OTIS TOOL 102}

cleanupTests
