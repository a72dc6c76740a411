# learn.test -- otis::learn (S2.3) and the deck machinery under it:
# the deck cache, ngspice failures, the wrdata reader, and physical
# checks of the learned device tables.
#
# The pipeline (S1 session on DFFHQNx1_ASAP7_75t_R at tt) runs first; its
# ngspice runs are cached in tests/run/cache.  Its cell uses nmos_rvt and
# pmos_rvt devices of 1, 2 and 3 fins, all l = 20n: six device kinds, each
# with two device tables (gate at 0 and at VDD), each table from two decks
# (source frame and drain frame), and two stack decks (depth 2 and 3):
# 6 x (2 x 2 + 2) = 36 decks.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::learn_test {
    variable captured ""
    variable dir [file join $::env(OTIS_RUN_DIR) learn_test]

    proc code {script} {
        if {[catch {uplevel 1 $script} msg opts]} {
            return [dict get $opts -errorcode]
        }
        return "no error: $msg"
    }
    proc sink {cmd handle args} {
        variable captured
        switch -- $cmd {
            initialize {return {initialize finalize write}}
            finalize {return}
            write {append captured [lindex $args 0]; return ""}
        }
    }
    # Run SCRIPT with stdout captured: returns {result output}.
    proc capture {script} {
        variable captured ""
        flush stdout
        chan push stdout ::learn_test::sink
        set code [catch {uplevel 1 $script} res opts]
        flush stdout
        chan pop stdout
        if {$code == 1} {return -options $opts $res}
        return [list $res $captured]
    }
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
if {[catch {learn_test::capture {::otis_test::pipeline}} msg]} {
    set ::learn_test::pipeline_error $msg
}

test learn-pipeline-0 {the pipeline ran} -body {
    set ::learn_test::pipeline_error
} -result {}

# ---- the cache: a second learn makes no ngspice run ---------------------------

test learn-cache-1 {the pipeline's learn: 36 decks for the one cell, runs + cached = decks} -body {
    set s [dict get [::otis_test::pipeline] learn]
    list [dict get $s decks] [expr {[dict get $s runs] + [dict get $s cached]}]
} -result {36 36}

test learn-cache-2 {a second learn -stacks {1 2 3} makes 0 ngspice runs} -body {
    ::otis_test::pipeline
    set before $::otis::decks::runs
    lassign [learn_test::capture {otis::learn -stacks {1 2 3}}] s out
    list [dict get $s runs] [expr {$::otis::decks::runs - $before}] \
        [dict get $s decks] [dict get $s cached] \
        [regexp {36 decks, 0 ngspice run\(s\) made, 36 from the cache} $out]
} -result {0 0 36 36 1}

test learn-cache-3 {learn_stats holds what learn returned} -body {
    ::otis_test::pipeline
    lassign [learn_test::capture {otis::learn -stacks {1 2 3}}] s out
    expr {$s eq $::otis::learn_stats}
} -result 1

test learn-cache-4 {tables: 6 kinds x 2 gate values, and 6 x 2 stacks} -body {
    ::otis_test::pipeline
    set kinds [lsort -unique [lmap k [dict keys [learn_test::device_tables]] {
        join [lrange [split $k |] 0 1] |
    }]]
    list [dict size [learn_test::device_tables]] \
        [llength [dict keys $::otis::tables stack|*]] $kinds
} -result {12 12 {nmos_rvt|1 nmos_rvt|2 nmos_rvt|3 pmos_rvt|1 pmos_rvt|2 pmos_rvt|3}}

test learn-cache-5 {a new deck runs once into an empty cache, then comes from it} -setup {
    set oldcache $::env(OTIS_CACHE)
    set ::env(OTIS_CACHE) [file join $learn_test::dir cache]
    file delete -force $::env(OTIS_CACHE)
} -body {
    # A tiny deck (a divider, swept), written for this test.
    set deck "* OTIS learn.test: divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\ndc v1 0 1 0.5\nwrdata out.txt v(a) v(b)\nquit\n.endc\n.end\n"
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

test learn-hash-1 {a deck rendered in the test from the template equals learn's, same hash} -body {
    ::otis_test::pipeline
    set f [otis::learn::common_fields]
    set vdd [dict get $f VDD]
    set step [expr {$vdd / $otis::learn::nstep}]
    set f [dict merge $f [dict create MODEL nmos_rvt NFIN 1 L 2e-08 VG 0.0 VB 0.0 \
        STEP [format %.10g $step] NSTEP $otis::learn::nstep VDDSTOP [format %.10g [expr {$vdd + $step / 2}]]]]
    set mine [otis::decks::render device_s.sp $f]
    set learns [lindex [otis::learn::device_decks nmos_rvt 1 2e-08 0] 0]
    list [expr {$mine eq $learns}] [expr {[otis::decks::hash $mine] eq [otis::decks::hash $learns]}] \
        [file isfile [file join [otis::decks::cache_dir] [otis::decks::hash $mine] done]]
} -result {1 1 1}

test learn-hash-2 {the same deck with another step has a different hash, not cached} -body {
    ::otis_test::pipeline
    set f [otis::learn::common_fields]
    set vdd [dict get $f VDD]
    set hashes {}
    foreach n [list $otis::learn::nstep 14] {
        set step [expr {$vdd / $n}]
        set f [dict merge $f [dict create MODEL nmos_rvt NFIN 1 L 2e-08 VG 0.0 VB 0.0 \
            STEP [format %.10g $step] NSTEP $n VDDSTOP [format %.10g [expr {$vdd + $step / 2}]]]]
        lappend hashes [otis::decks::hash [otis::decks::render device_s.sp $f]]
    }
    lassign $hashes h28 h14
    list [expr {$h28 ne $h14}] [string length $h14] \
        [file exists [file join [otis::decks::cache_dir] $h14]]
} -result {1 64 0}

test learn-hash-3 {one character more in a deck changes its hash} -body {
    set a [otis::decks::hash "* deck\n.end\n"]
    set b [otis::decks::hash "* deck \n.end\n"]
    list [expr {$a ne $b}] [expr {$a eq [otis::decks::hash "* deck\n.end\n"]}]
} -result {1 1}

test learn-render-1 {a field left unfilled is an error} -body {
    learn_test::code {otis::decks::render device_s.sp {MODEL nmos_rvt}}
} -result {OTIS DECK 101}

# ---- a failing ngspice run -------------------------------------------------------

test learn-run-1 {a deck that .includes a missing card: OTIS RUN 103, nothing cached} -body {
    ::otis_test::pipeline
    set f [otis::learn::common_fields]
    dict set f CARD [file join $learn_test::dir no such folder 7nm_TT.pm]
    set vdd [dict get $f VDD]
    set step [expr {$vdd / 4}]
    set f [dict merge $f [dict create MODEL nmos_rvt NFIN 1 L 2e-08 VG 0.0 VB 0.0 \
        STEP [format %.10g $step] NSTEP $otis::learn::nstep VDDSTOP [format %.10g [expr {$vdd + $step / 2}]]]]
    set deck [otis::decks::render device_s.sp $f]
    set h [otis::decks::hash $deck]
    set r0 $::otis::decks::runs
    set first [learn_test::code {otis::decks::run [list $deck]}]
    set second [learn_test::code {otis::decks::run [list $deck]}]
    list $first $second [expr {$::otis::decks::runs - $r0}] \
        [file exists [file join [otis::decks::cache_dir] $h]]
} -result {{OTIS RUN 103} {OTIS RUN 103} 2 0}

test learn-run-2 {the failure message names the deck's folder} -body {
    ::otis_test::pipeline
    set deck "* OTIS learn.test: include of a missing card\n.include \"[file join $learn_test::dir no such folder card.pm]\"\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.5\nwrdata out.txt v(a)\nquit\n.endc\n.end\n"
    catch {otis::decks::run [list $deck]} msg
    list [string match *[otis::decks::hash $deck]* $msg] \
        [file exists [file join [otis::decks::cache_dir] [otis::decks::hash $deck]]]
} -result {1 0}

# ---- read_wrdata on garbled files --------------------------------------------

test learn-wrdata-1 {control: a well-formed file is read} -body {
    set p [learn_test::write good.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 5.0e-01 -5.0e-04\n"]
    otis::decks::read_wrdata $p 3
} -result {names {v-sweep v(a) i(v1)} rows {{0.0 0.0 0.0} {5.0e-01 5.0e-01 -5.0e-04}}}

test learn-wrdata-2 {a value that is not a number} -body {
    set p [learn_test::write word.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 abc -5.0e-04\n"]
    learn_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-3 {a nan value} -body {
    set p [learn_test::write nan.txt " v-sweep v(a) i(v1)\n 0.0 nan 0.0\n"]
    learn_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-4 {a row shorter than the names} -body {
    set p [learn_test::write short.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 5.0e-01\n"]
    learn_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-5 {a row cut in the middle of a number} -body {
    set p [learn_test::write cut.txt " v-sweep v(a) i(v1)\n 0.0 0.0 0.0\n 5.0e-01 5.0e-01 -5.0e-\n"]
    learn_test::code {otis::decks::read_wrdata $p 3}
} -result {OTIS RUN 105}

test learn-wrdata-6 {columns other than expected} -body {
    set p [learn_test::write cols.txt " v-sweep v(a)\n 0.0 0.0\n"]
    learn_test::code {otis::decks::read_wrdata $p 5}
} -result {OTIS RUN 105}

test learn-wrdata-7 {a missing file} -body {
    learn_test::code {otis::decks::read_wrdata [file join $learn_test::dir nosuch.txt] 3}
} -result {OTIS RUN 104}

# ---- the learned device tables -------------------------------------------------

test learn-table-1 {Ig from the source frame and the drain frame agree within 1e-3 where |Ig| > 1e-15} -body {
    # With the decks' abstol at 1e-16 A the pmos tables with the gate at
    # VDD disagreed by up to 0.34% where |Ig| is near 1.5e-14 A; the
    # device decks now use abstol=1e-18.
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

test learn-table-2 {Ig of the two frames agree within 1e-3, or within the decks' abstol 1e-16 A} -body {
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
    # 12 tables of 29 x 29 points; the n tables with the gate at 0 have
    # |Ig| above 1e-15 at most points, so thousands are compared.
    list $bad [expr {$compared > 5000}]
} -result {{} 1}

test learn-table-3 {the terminal currents of each table sum to zero (Ib closes the sum)} -body {
    ::otis_test::pipeline
    set worst 0.0
    dict for {key t} [learn_test::device_tables] {
        foreach rd [dict get $t Id] rs [dict get $t Is] rg [dict get $t Ig] rb [dict get $t Ib] {
            foreach d $rd s $rs g $rg b $rb {
                set scale [expr {max(abs($d), abs($s), 1e-18)}]
                set worst [expr {max($worst, abs($d + $s + $g + $b) / $scale)}]
            }
        }
    }
    expr {$worst < 1e-9}
} -result 1

test learn-table-4 {off nmos_rvt at Vds = VDD: nfin=3 leaks 3x nfin=1 (within 10%)} -body {
    ::otis_test::pipeline
    set t1 [dict get $::otis::tables [otis::learn::key nmos_rvt 1 2e-08 0]]
    set t3 [dict get $::otis::tables [otis::learn::key nmos_rvt 3 2e-08 0]]
    set vdd [dict get $::otis::corner vdd]
    set g [dict get $t1 grid]
    # source at 0 V (row 0), drain at VDD (last column): current into the drain
    set i1 [lindex [dict get $t1 Id] [learn_test::index $g 0.0] [learn_test::index $g $vdd]]
    set i3 [lindex [dict get $t3 Id] [learn_test::index $g 0.0] [learn_test::index $g $vdd]]
    list [expr {$i1 > 0 && $i3 > 0}] [expr {abs($i3 / $i1 - 3.0) <= 0.3}]
} -result {1 1}

test learn-table-5 {off pmos_rvt at Vds = VDD: nfin=3 leaks 3x nfin=1 (within 10%)} -body {
    ::otis_test::pipeline
    set t1 [dict get $::otis::tables [otis::learn::key pmos_rvt 1 2e-08 1]]
    set t3 [dict get $::otis::tables [otis::learn::key pmos_rvt 3 2e-08 1]]
    set vdd [dict get $::otis::corner vdd]
    set g [dict get $t1 grid]
    set i1 [lindex [dict get $t1 Is] [learn_test::index $g $vdd] [learn_test::index $g 0.0]]
    set i3 [lindex [dict get $t3 Is] [learn_test::index $g $vdd] [learn_test::index $g 0.0]]
    list [expr {$i1 > 0 && $i3 > 0}] [expr {abs($i3 / $i1 - 3.0) <= 0.3}]
} -result {1 1}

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
    list [learn_test::code {otis::learn -stacks {1 4}}] \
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
test learn-tool-1 {no ngspice on PATH and a deck not in the cache: OTIS TOOL 102, not a value} -setup {
    set save $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    set deck "* OTIS test deck that is never run [clock microseconds]\n.end\n"
    learn_test::code {otis::decks::run [list $deck]}
} -cleanup {
    set ::env(PATH) $save
} -result {OTIS TOOL 102}

cleanupTests
