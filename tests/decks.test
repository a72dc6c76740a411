# decks.test -- otis::decks: which "singular matrix" warnings a run's log
# forgives (log_failure), and the OTIS-NOCONV branch of the real
# templates run against ngspice (S2.9).
#
# A warning is forgiven only when the point that warned is recovered by a
# stepping that completes, with nothing between but that point's own lines
# (otis/decks.tcl, log_failure, says what ngspice 45 writes for a point).
# The made-up logs below are built from the lines ngspice 45 writes; the
# decks tests/cases/decks/singular_*.sp give the same cases from real
# runs.
#
# The template cases: each of device.sp, stack.sp, gate_sweep.sp and
# cell_op.sp is rendered as the product renders it, and a copy gets a
# planted node (decks_test::plant) with no DC solution from a point the
# test chooses on, by its own arithmetic on the sweep's grid, and a
# solution at every point before it: the run must end by count with
# OTIS-103 naming the deck and that point, and leave nothing in the
# cache.
#
# Two planted bugs (tests/cases/decks/*.patch, applied to a copy of the
# project) show that these cases fail on the faults they are written for.

source [file join [file dirname [file normalize [info script]]] common.tcl]

otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25

namespace eval ::decks_test {
    variable dir [file join $::env(OTIS_RUN_DIR) decks_test]
    file delete -force $dir
    file mkdir $dir
    variable serial 0
    # A cache folder of its own for each run, empty.
    proc fresh_cache {} {
        variable dir
        variable serial
        incr serial
        set c [file join $dir cache_$serial]
        file delete -force $c
        return $c
    }
    # Run DECKS in a fresh cache.  Returns {errorcode message cache}
    # ("no error" and the result when the run succeeds).
    proc run_fresh {decks {path ""}} {
        set saved [list $::env(PATH) $::env(OTIS_CACHE)]
        set cache [fresh_cache]
        set ::env(OTIS_CACHE) $cache
        if {$path ne ""} {set ::env(PATH) $path}
        try {
            set r [catch {otis::decks::run $decks} msg opts]
        } finally {
            lassign $saved ::env(PATH) ::env(OTIS_CACHE)
        }
        if {!$r} {return [list "no error" $msg $cache]}
        return [list [dict get $opts -errorcode] $msg $cache]
    }
    # A deck of tests/cases/decks with the corner's card, temperature
    # and OSDI model filled in.
    proc case_deck {name} {
        set t [::otis_test::slurp [file join $::otis_test::tests cases decks $name]]
        set c [::otis::kit::corner]
        return [string map [list @CARD@ [dict get $c models] @TEMP@ [dict get $c temp] \
            @OSDI@ [::otis::kit::osdi]] $t]
    }
    # The title of a deck as decks::run names it: its first line.
    proc title {deck} {
        return [string trim [lindex [split $deck \n] 0] "* "]
    }
    # DECK with a planted node before its .control line: the voltage
    # source bzp holds v(otis_z) = DRIVE / 4 + v(otis_z)^2, which has a
    # real solution only while DRIVE <= 1 (v^2 - v + DRIVE / 4 = 0).
    # Where DRIVE > 1 there is no DC solution, whatever the shunts of
    # the deck (cell_op.sp's rshunt gives every node a conductance, so a
    # current balance would always have one).  The node only reads the
    # deck's voltages (a B source draws no current from what it reads).
    proc plant {deck drive what} {
        set lines [split $deck \n]
        set at [lsearch -exact $lines .control]
        if {$at < 0} {error "plant: no .control line in the deck"}
        set p [list \
            "* OTIS decks.test: a deliberate test plant.  No DC solution from $what on" \
            "* (v = d / 4 + v^2 has none for d > 1)." \
            "bzp otis_z 0 v = 0.25 * ($drive) + v(otis_z) * v(otis_z)"]
        return [join [linsert $lines $at {*}$p] \n]
    }
    # Whether the run's result fits a planted failure: RUN 103, naming
    # the deck's title, by count (no watchdog), with nothing in the
    # cache.  Returns the message's point text (after "no convergence
    # at"), or a word saying what is wrong.
    proc planted_result {deck result} {
        lassign $result code msg cache
        if {$code ne {OTIS RUN 103}} {return "code $code: $msg"}
        if {[string first "deck '[title $deck]': no convergence at " $msg] < 0} {return "message: $msg"}
        if {[regexp {watchdog} $msg]} {return "watchdog: $msg"}
        if {[llength [glob -nocomplain -directory $cache *]]} {return "cached: [glob -directory $cache *]"}
        # the run's folder named in the message keeps the deck and log
        if {![regexp {deck and log in (\S+)\)} $msg -> wdir] || ![file isfile [file join $wdir log]]} {
            return "no folder: $msg"
        }
        regexp {no convergence at (.*) \(ngspice status} $msg -> point
        file delete -force $wdir
        return $point
    }
    # |a - b| <= 1e-9 for each pair of numbers.
    proc near {as bs} {
        if {[llength $as] != [llength $bs]} {return 0}
        foreach a $as b $bs {
            if {![string is double -strict $a] || abs($a - $b) > 1e-9} {return 0}
        }
        return 1
    }
}

# ---- log_failure on made-up logs ------------------------------------------------
# Lines as ngspice 45 writes them (its standard output line-buffered, as
# decks::run runs it).

namespace eval ::decks_test {
    variable W "Warning: singular matrix:  check node x1.pd5\n"
    variable head "OTIS-SWEEP state !CLK !D !QN: held then released\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    variable tail "\nNo. of Data Rows : 2\nngspice-45 done\n"
    variable dyn "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
}

test decks-log-1 {made up: a point warns twice (both Newton tries) and its gmin stepping completes: no failure} -body {
    set t "$decks_test::head$decks_test::W\n$decks_test::W\n$decks_test::dyn$decks_test::tail"
    otis::decks::log_failure $t
} -result {}

test decks-log-2 {made up: dynamic and true gmin stepping fail (a warning inside the second) and source stepping completes: the same point recovered, no failure} -body {
    set t "$decks_test::head[join {
        {Note: Starting dynamic gmin stepping}
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping}
        {Warning: singular matrix:  check node x1.pd4}
        {}
        {Warning: True gmin stepping failed}
        {Note: Starting source stepping}
        {Note: Source stepping completed}} \n]\n$decks_test::tail"
    otis::decks::log_failure $t
} -result {}

test decks-log-3 {made up: two points of one sweep each warn and each recovers; and two sweeps, each with a point that recovers: no failure} -body {
    set one "$decks_test::W\n$decks_test::W\n$decks_test::dyn"
    list [otis::decks::log_failure "$decks_test::head$one$one$decks_test::tail"] \
        [otis::decks::log_failure "$decks_test::head$one$decks_test::tail$decks_test::head$one$decks_test::tail"]
} -result {{} {}}

test decks-log-4 {made up: a point warns, its sweep ends with no stepping, and the next sweep's point warns and recovers: a failure, naming the first warning and the line that ended its point} -body {
    set w1 "Warning: singular matrix:  check node first\n"
    set t "$decks_test::head$w1\n$decks_test::tail$decks_test::head$decks_test::W\n$decks_test::W\n$decks_test::dyn$decks_test::tail"
    otis::decks::log_failure $t
} -result {Warning: singular matrix:  check node first (no stepping recovered that point before the line 'No. of Data Rows : 2')}

test decks-log-5 {made up: in one sweep a point warns once and prints nothing more, then a later point warns twice and recovers: three warnings before the stepping, a failure naming the first} -body {
    set w1 "Warning: singular matrix:  check node first\n"
    set t "$decks_test::head$w1\n$decks_test::W\n$decks_test::W\n$decks_test::dyn$decks_test::tail"
    otis::decks::log_failure $t
} -match glob -result {Warning: singular matrix:  check node first (a third warning before any stepping*}

test decks-log-6 {made up: a point whose every stepping fails, then another point that warns and recovers: a failure naming the first point's warning} -body {
    set w1 "Warning: singular matrix:  check node first\n"
    set failed [join {
        {Note: Starting dynamic gmin stepping}
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping}
        {Warning: True gmin stepping failed}
        {Note: Starting source stepping}
        {Warning: source stepping failed}} \n]
    set t "$decks_test::head$w1\n$w1\n$failed\n$decks_test::W\n$decks_test::W\n$decks_test::dyn$decks_test::tail"
    otis::decks::log_failure $t
} -result {Warning: singular matrix:  check node first (no stepping recovered that point before the line 'Warning: singular matrix:  check node x1.pd5')}

test decks-log-7 {made up: a warning with no recovery: the log ends, or the gmin stepping that follows fails and the log ends: a failure each} -body {
    list [otis::decks::log_failure "$decks_test::head$decks_test::W\n"] \
        [otis::decks::log_failure "$decks_test::head$decks_test::W\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"] \
        [otis::decks::log_failure "$decks_test::head$decks_test::W\nNote: Starting dynamic gmin stepping\n"]
} -result [lrepeat 3 {Warning: singular matrix:  check node x1.pd5 (no stepping recovered that point before the log ended)}]

test decks-log-8 {made up: a completion with no stepping started after the warning; a point stored (" Reference value", ending in a carriage return) between the warning and a stepping: a failure each} -body {
    set a "$decks_test::head$decks_test::W\nNote: Dynamic gmin stepping completed\n$decks_test::tail"
    set b "$decks_test::head$decks_test::W\n Reference value :  1.00000e+00\r$decks_test::W\n$decks_test::dyn$decks_test::tail"
    list [otis::decks::log_failure $a] [otis::decks::log_failure $b]
} -result {{Warning: singular matrix:  check node x1.pd5 (no stepping recovered that point before the line 'Note: Dynamic gmin stepping completed')} {Warning: singular matrix:  check node x1.pd5 (no stepping recovered that point before the line 'Reference value :  1.00000e+00')}}

test decks-log-9 {made up: a stepping with no warning that completes is no failure; error lines are failures (Error, error:, aborted, Timestep too small), named as they are} -body {
    set out [list [otis::decks::log_failure "$decks_test::head$decks_test::dyn$decks_test::tail"]]
    foreach e {{Error: no such vector x} {doAnalyses: error: bad} {dc simulation(s) aborted} {doAnalyses: TRAN:  Timestep too small; time = 1e-10}} {
        lappend out [otis::decks::log_failure "$decks_test::head$decks_test::dyn$e\n$decks_test::tail"]
    }
    set out
} -result {{} {Error: no such vector x} {doAnalyses: error: bad} {dc simulation(s) aborted} {doAnalyses: TRAN:  Timestep too small; time = 1e-10}}

# ---- log_failure on real ngspice runs -----------------------------------------------

test decks-log-real-1 {singular_recover.sp: two points warn and each recovers by gmin stepping: the run passes (published in the cache); its log has 4 warnings and 2 completions, in order after the sweep's OTIS-SWEEP line} -body {
    set deck [decks_test::case_deck singular_recover.sp]
    lassign [decks_test::run_fresh [list $deck]] code res cache
    set log [::otis_test::slurp [file join [lindex $res 0] log]]
    set kinds {}
    foreach line [split $log \n] {
        if {[regexp {^OTIS-SWEEP} $line]} {lappend kinds sweep}
        if {[regexp {singular matrix:  check node x} $line]} {lappend kinds W}
        if {[regexp {Starting dynamic gmin stepping} $line]} {lappend kinds S}
        if {[regexp {Dynamic gmin stepping completed} $line]} {lappend kinds C}
    }
    list $code [file isfile [file join [lindex $res 0] done]] $kinds [otis::decks::log_failure $log]
} -result {{no error} 1 {sweep W W S C W W S C} {}}

test decks-log-real-2 {singular_other.sp: one point warns and shows no recovery, a later point warns and recovers by gmin stepping: OTIS RUN 103 naming the first warning (node x), nothing cached; the only completion of the log is the later point's (node y)} -body {
    set deck [decks_test::case_deck singular_other.sp]
    lassign [decks_test::run_fresh [list $deck]] code msg cache
    regexp {deck and log in (\S+)\)} $msg -> wdir
    set kinds {}
    foreach line [split [::otis_test::slurp [file join $wdir log]] \n] {
        if {[regexp {singular matrix:  check node (\w+)} $line -> n]} {lappend kinds W$n}
        if {[regexp {Starting dynamic gmin stepping} $line]} {lappend kinds S}
        if {[regexp {stepping completed} $line]} {lappend kinds C}
    }
    file delete -force $wdir
    list $code [regexp {ngspice log: Warning: singular matrix:  check node x \(a third warning before any stepping} $msg] \
        $kinds [llength [glob -nocomplain -directory $cache *]]
} -result {{OTIS RUN 103} 1 {Wx Wy Wy S C} 0}

test decks-log-real-3 {singular_none.sp: an operating point whose warnings nothing recovers, ngspice ending with status 0 and an out.txt: OTIS RUN 103 naming the warning, nothing cached} -body {
    set deck [decks_test::case_deck singular_none.sp]
    lassign [decks_test::run_fresh [list $deck]] code msg cache
    if {[regexp {deck and log in (\S+)\)} $msg -> wdir]} {file delete -force $wdir}
    list $code [regexp {ngspice log: Warning: singular matrix:  check node z \(no stepping recovered that point} $msg] \
        [regexp {ngspice exited} $msg] [llength [glob -nocomplain -directory $cache *]]
} -result {{OTIS RUN 103} 1 0 0}

test decks-tool-1 {ngspice and setsid on PATH but no stdbuf (which keeps the log in order): OTIS TOOL 102, no run} -body {
    set bin [file join $decks_test::dir bin_nostdbuf]
    file delete -force $bin
    file mkdir $bin
    foreach tool {ngspice setsid} {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
    incr decks_test::serial
    lassign [decks_test::run_fresh [list "* OTIS decks.test: never run $decks_test::serial\n.end\n"] $bin] code msg
    list $code [regexp {stdbuf} $msg]
} -result {{OTIS TOOL 102} 1}

# ---- OTIS-NOCONV of the real templates (S2.9) --------------------------------------

test decks-echo-1 {no echo line of a template has a comma or a semicolon (ngspice 45's echo drops a comma and ends the line at a semicolon: the OTIS-NOCONV line of gate_sweep.sp lost its end that way up to 2026-12-17)} -body {
    set bad {}
    foreach path [lsort [glob -directory [file join $::otis::home decks] *.sp]] {
        foreach line [split [::otis_test::slurp $path] \n] {
            if {[regexp {^\s*echo } $line] && [regexp {[,;]} $line]} {
                lappend bad [file tail $path] $line
            }
        }
    }
    set bad
} -result {}

test decks-noconv-device-1 {device.sp (nmos_rvt, 1 fin), a planted point at Vs index 2, Vd index 5 with no DC solution: OTIS RUN 103 naming the deck and that point, nothing cached} -body {
    set nstep $otis::learn::nstep
    set h [expr {0.7 / $nstep}]
    set n [expr {$nstep + 1}]
    # points in sweep order: key = i * n + j; the drive passes 1 at the
    # key of (2, 5) and is below it at every key before
    set k [expr {2 * $n + 5}]
    set deck [otis::learn::device_deck nmos_rvt 2e-08 1 $nstep]
    set deck [decks_test::plant $deck "($n * v(sn) + v(dn)) / ([expr {$k - 0.5}] * $h)" "Vs = 2 x $h, Vd = 5 x $h V"]
    set point [decks_test::planted_result $deck [decks_test::run_fresh [list $deck]]]
    list [regexp {^Vs = (\S+) V and Vd = (\S+) V} $point -> vs vd] \
        [decks_test::near [list $vs $vd] [list [expr {2 * $h}] [expr {5 * $h}]]] $point
} -match glob -result {1 1 *}

test decks-noconv-device-2 {device.sp, a planted point at the first point of a later sweep (Vs index 1, Vd = 0: that sweep leaves no vectors of its own): OTIS RUN 103 naming that point} -body {
    set nstep $otis::learn::nstep
    set h [expr {0.7 / $nstep}]
    set n [expr {$nstep + 1}]
    set k [expr {1 * $n + 0}]
    set deck [otis::learn::device_deck nmos_rvt 2e-08 1 $nstep]
    set deck [decks_test::plant $deck "($n * v(sn) + v(dn)) / ([expr {$k - 0.5}] * $h)" "Vs = $h V, Vd = 0"]
    set point [decks_test::planted_result $deck [decks_test::run_fresh [list $deck]]]
    list [regexp {^Vs = (\S+) V and Vd = (\S+) V} $point -> vs vd] \
        [decks_test::near [list $vs $vd] [list $h 0.0]] $point
} -match glob -result {1 1 *}

test decks-noconv-stack-1 {stack.sp, a 2-stack of nmos_rvt and a 3-stack of pmos_rvt (swept from the supply, +0.7 V and -0.7 V, down to 0), a planted point at index 10 of the sweep: OTIS RUN 103 naming that point's Vtop each} -body {
    set nstep $otis::learn::stack_nstep
    set out {}
    foreach {model depth vstop} {nmos_rvt 2 0.7 pmos_rvt 3 -0.7} {
        set step [expr {$vstop / $nstep}]
        set deck [otis::learn::stack_deck $model 2e-08 1 $depth]
        set deck [decks_test::plant $deck "($vstop - v(topr)) / ([expr {10 - 0.5}] * $step)" "Vtop = $vstop - 10 x $step V"]
        set point [decks_test::planted_result $deck [decks_test::run_fresh [list $deck]]]
        lappend out [regexp {^Vtop = (\S+) V} $point -> vt] [decks_test::near $vt [expr {$vstop - 10 * $step}]]
    }
    set out
} -result {1 1 1 1}

test decks-noconv-gate-1 {gate_sweep.sp, nmos_rvt and pmos_rvt (|Vds| 0.6 V, gate 0.1 V beyond off), a planted point at index 40 of the gate sweep: OTIS RUN 103 naming that point's Vg and the drain's Vd each} -body {
    set out {}
    foreach model {nmos_rvt pmos_rvt} {
        set deck [otis::slope::sweep_deck $model 2e-08 0.6 0.1]
        # the gate's step as the deck sweeps it
        if {![regexp -line {^dc vg 0 (\S+) (\S+)$} $deck -> stop step]} {error "no dc line"}
        set deck [decks_test::plant $deck "v(g) / ([expr {40 - 0.5}] * $step)" "Vg = 40 x $step V"]
        set point [decks_test::planted_result $deck [decks_test::run_fresh [list $deck]]]
        set vd [expr {$model eq "nmos_rvt" ? 0.6 : -0.6}]
        lappend out [regexp {^Vg = (\S+) V at Vd = (\S+) V} $point -> vg vdn] \
            [decks_test::near [list $vg $vdn] [list [expr {40 * $step}] $vd]] \
            [expr {($model eq "nmos_rvt") == ($vg < 0)}]
    }
    set out
} -result {1 1 1 1 1 1}

test decks-noconv-cell-1 {cell_op.sp (DFFHQNx1_ASAP7_75t_R, !CLK !D QN), a planted point at the release (vfc = 0, point 1), and at the held point (vfc = 1, point 0): OTIS RUN 103 naming that point each} -setup {
    otis::cells DFFHQNx1_ASAP7_75t_R
} -body {
    set rec [dict get $::otis::cells DFFHQNx1_ASAP7_75t_R]
    set state {CLK 0 D 0 QN 1}
    lassign [otis::verify::direct_deck $rec $state [otis::predict::solve_logic $rec $state]] deck0
    set out {}
    foreach {drive what vfc pt} {{(1 - v(fc)) / 0.5} {the release, vfc = 0} 0 1 2 {the held point, vfc = 1} 1 0} {
        set deck [decks_test::plant $deck0 $drive $what]
        set point [decks_test::planted_result $deck [decks_test::run_fresh [list $deck]]]
        lappend out [regexp {at vfc = (\S+) V \(point (\d+) of the sweep} $point -> v p] [decks_test::near $v $vfc] [expr {$p == $pt}]
    }
    set out
} -result {1 1 1 1 1 1}

# ---- a deck run again in its place (run's RETRY) -----------------------------

# The direct deck of ICGx2p67DC_ASAP7_75t_R in the state !CLK !ENA !SE
# !GCLK, read at VDD, does not converge at reltol 1e-4 (its held point:
# gmin and source stepping fail) and does at 1e-3 (otis/decks/cell_op.sp
# tells what else was tried).
namespace eval ::decks_test {
    proc icg_dc_deck {} {
        otis::cells ICGx2p67DC_ASAP7_75t_R
        set rec [dict get $::otis::cells ICGx2p67DC_ASAP7_75t_R]
        set state {CLK 0 ENA 0 SE 0 GCLK 0}
        return [list $rec $state {*}[otis::verify::direct_deck $rec $state [otis::predict::solve_logic $rec $state]]]
    }
    # Run DECKS with RETRY in a fresh cache: {errorcode-or-"no error" message-or-dirs printed cache}
    proc run_retry {decks retry} {
        set saved $::env(OTIS_CACHE)
        set cache [fresh_cache]
        set ::env(OTIS_CACHE) $cache
        try {
            set r [catch {::otis_test::capture {otis::decks::run $decks $retry}} msg opts]
        } finally {
            set ::env(OTIS_CACHE) $saved
        }
        if {!$r} {return [list "no error" {*}$msg $cache]}
        return [list [dict get $opts -errorcode] $msg "" $cache]
    }
}

test decks-retry-1 {a direct deck that does not converge at reltol 1e-4 (ICGx2p67DC_R, !CLK !ENA !SE !GCLK): RUN 103 without a retry; with otis::verify::looser the deck at 1e-3 runs in its place, OTIS-152 says so, the folder returned holds it, and its reading passes direct_result's checks; the cache holds that folder and the first deck's (its log and the name of the second, no value)} -body {
    lassign [decks_test::icg_dc_deck] rec state deck watch vectors
    lassign [decks_test::run_fresh [list $deck]] code0 msg0
    lassign [decks_test::run_retry [list $deck] ::otis::verify::looser] code dirs printed cache
    set dir [lindex $dirs 0]
    set text [::otis_test::slurp [file join $dir deck.sp]]
    set r [otis::verify::direct_result $rec $state $dir $watch $vectors VDD]
    list $code0 [string match "*no convergence at state !CLK !ENA !SE !GCLK at vfc = 1 V*" $msg0] $code \
        [regexp -line {^OTIS-152: deck 'OTIS direct reference: ICGx2p67DC_ASAP7_75t_R .*read at VDD': no convergence .*; run again in its place: '.*at reltol 1e-3 from the held rails \(it did not converge at 1e-4\)'$} $printed] \
        [llength $dirs] [string match "*at reltol 1e-3 from the held rails (it did not converge at 1e-4)*" [lindex [split $text \n] 0]] \
        [regexp -line {^\.option .* reltol=1e-3 } $text] [regexp -line {^\.nodeset v\(VSS\)=-0\.7 } $text] [expr {[dict get $r power] > 0}] \
        [llength [glob -nocomplain -directory $cache -type d *]]
} -result {{OTIS RUN 103} 1 {no error} 1 1 1 1 1 1 2}

test decks-retry-4 {the deck that did not converge is remembered in the cache: a second run with the same retry makes no ngspice run, prints OTIS-152 from the cache and returns the second deck's folder; without the retry, or when the second deck's folder is gone, the first deck runs again} -body {
    lassign [decks_test::icg_dc_deck] rec state deck
    set saved $::env(OTIS_CACHE)
    set cache [decks_test::fresh_cache]
    set ::env(OTIS_CACHE) $cache
    try {
        lassign [::otis_test::capture {otis::decks::run [list $deck] ::otis::verify::looser}] dirs1
        set h [otis::decks::hash $deck]
        set marker [list [file isfile [file join $cache $h instead]] [file isfile [file join $cache $h done]] \
            [file isfile [file join $cache $h log]]]
        set n0 $::otis::decks::runs
        lassign [::otis_test::capture {otis::decks::run [list $deck] ::otis::verify::looser}] dirs2 printed
        set runs2 [expr {$::otis::decks::runs - $n0}]
        set c3 [catch {otis::decks::run [list $deck]} msg3 o3]
        file delete -force [lindex $dirs1 0]
        set n0 $::otis::decks::runs
        lassign [::otis_test::capture {otis::decks::run [list $deck] ::otis::verify::looser}] dirs4
        set runs4 [expr {$::otis::decks::runs - $n0}]
    } finally {
        set ::env(OTIS_CACHE) $saved
    }
    list $marker [expr {$dirs1 eq $dirs2}] $runs2 [regexp -line {^OTIS-152: deck '.*' did not converge in an earlier run .*from the cache, in its place: '.*at reltol 1e-3} $printed] \
        $c3 [dict get $o3 -errorcode] $runs4 [expr {$dirs4 eq $dirs1}]
} -result {{1 0 1} 1 0 1 1 {OTIS RUN 103} 2 1}

test decks-retry-2 {a retry is run once: a second deck that fails too is RUN 103 naming the second deck; a retry that returns "" leaves the first deck's failure} -body {
    lassign [decks_test::icg_dc_deck] rec state deck
    set bad [decks_test::case_deck noconv.sp]
    lassign [decks_test::run_retry [list $deck] [list apply {{bad text} {return $bad}} $bad]] code1 msg1
    lassign [decks_test::run_retry [list $deck] [list apply {{text} {return ""}}]] code2 msg2
    list $code1 [string match "*deck 'OTIS test deck (learn.test)*no convergence at vin = 0.6 V*" $msg1] \
        $code2 [string match "*deck 'OTIS direct reference: ICGx2p67DC_ASAP7_75t_R*no convergence*" $msg2]
} -result {{OTIS RUN 103} 1 {OTIS RUN 103} 1}

test decks-retry-3 {looser: a direct deck at 1e-4 gets 1e-3, its commented .nodeset line made a line of the deck, and a title that says so; a deck of another kind, without reltol=1e-4, or without the commented .nodeset, gets none} -body {
    set d "* OTIS direct reference: X at state (A), .op\n.option temp=25 reltol=1e-4 abstol=1e-15\n* OTIS retry: .nodeset v(VSS)=-0.7 v(x1.n)=0\n.end\n"
    list [otis::verify::looser $d] [otis::verify::looser [string map {1e-4 1e-3} $d]] \
        [otis::verify::looser [string map {"direct reference" "stack sweep"} $d]] \
        [otis::verify::looser [string map {"* OTIS retry: " "* "} $d]]
} -result [list "* OTIS direct reference: X at state (A), .op, at reltol 1e-3 from the held rails (it did not converge at 1e-4)\n.option temp=25 reltol=1e-3 abstol=1e-15\n.nodeset v(VSS)=-0.7 v(x1.n)=0\n.end\n" {} {} {}]

# At ff (0 C) the direct deck of DFFASRHQNx1_R in the state CLK !D RESETN
# !SETN !QN with the FF card's junction/GIDL copy (S4.9), read at VDD,
# converges neither at 1e-4 nor at 1e-3 from ngspice's own start (its
# held point: gmin and source stepping fail); at 1e-3 from the held rails
# (.nodeset) it does (2026-12-18).
test decks-retry-5 {at ff, DFFASRHQNx1_R CLK !D RESETN !SETN !QN with the junction/GIDL copy of the FF card, read at VDD: its direct deck's .nodeset puts each held node, the output, VSS and the inputs held low at their rails (VDD at 0 V, VSS at -0.77 V); the deck at 1e-4 does not converge; looser's deck does, and its reading passes direct_result's checks; the same deck at 1e-3 without the .nodeset does not converge} -setup {
    set saved_state [lmap v {corner tables predicted left_out cells learn_stats} {set ::otis::$v}]
    otis::corner ff -models 7nm_FF.pm -vdd 0.77 -temp 0
    otis::cells DFFASRHQNx1_ASAP7_75t_R
} -body {
    set rec [dict get $::otis::cells DFFASRHQNx1_ASAP7_75t_R]
    set state {CLK 1 D 0 RESETN 1 SETN 0 QN 0}
    set copy [otis::kit::card_copy [otis::kit::card 7nm_FF.pm] junction]
    lassign [otis::verify::direct_deck $rec $state [otis::predict::solve_logic $rec $state] VDD $copy] deck watch vectors
    regexp -line {^\* OTIS retry: (\.nodeset .*)$} $deck -> ns
    set alt [otis::verify::looser $deck]
    set bare [join [lsearch -all -inline -not -regexp [split $alt \n] {^\.nodeset }] \n]
    lassign [decks_test::run_fresh [list $deck]] c0
    lassign [decks_test::run_retry [list $deck] ::otis::verify::looser] c1 dirs
    set r [otis::verify::direct_result $rec $state [lindex $dirs 0] $watch $vectors VDD]
    lassign [decks_test::run_fresh [list $bare]] c2
    list [regexp {v\(VSS\)=-0\.77\M} $ns] [regexp {v\(SETN\)=-0\.77\M} $ns] [regexp {v\(D\)=-0\.77\M} $ns] \
        [regexp {v\(QN\)=-0\.77\M} $ns] [regexp {v\(x1\.MS\)=0\M} $ns] [regexp {v\(CLK\)} $ns] \
        $c0 $c1 [expr {[dict get $r power] > 0}] $c2
} -cleanup {
    foreach v {corner tables predicted left_out cells learn_stats} x $saved_state {set ::otis::$v $x}
} -result {1 1 1 1 1 0 {OTIS RUN 103} {no error} 1 {OTIS RUN 103}}

test decks-klu-1 {a direct run's log must say that ngspice used the KLU solver (cell_op.sp asks for it): the run of decks-retry-1 reads; the same folder with that line taken out of its log, or without a log, is GATE 150} -body {
    lassign [decks_test::icg_dc_deck] rec state deck watch vectors
    lassign [decks_test::run_retry [list $deck] ::otis::verify::looser] code dirs
    set src [lindex $dirs 0]
    set out [list [regexp -line {^Using KLU as Direct Linear Solver} [::otis_test::slurp [file join $src log]]] \
        [expr {[dict get [otis::verify::direct_result $rec $state $src $watch $vectors VDD] power] > 0}]]
    foreach how {sparse nolog} {
        set d [file join $decks_test::dir klu_$how]
        file delete -force $d
        file copy $src $d
        if {$how eq "sparse"} {
            set t [::otis_test::slurp [file join $d log]]
            ::otis_test::spit [file join $d log] [string map {"Using KLU as Direct Linear Solver" "Using SPARSE 1.3 as Direct Linear Solver"} $t]
        } else {
            file delete [file join $d log]
        }
        lappend out [::otis_test::code {otis::verify::direct_result $rec $state $d $watch $vectors VDD}]
    }
    set out
} -result {1 1 {OTIS GATE 150} {OTIS GATE 150}}

# ---- planted bugs: the cases above fail on a copy of the project with one --------

namespace eval ::decks_test {
    # Run this file's cases MATCH in a copy of the project with PATCH
    # (tests/cases/decks/) applied, in a run folder of its own.  Returns
    # {passed failed} of that run.
    proc in_copy {patch match} {
        variable dir
        set root [::otis_test::copy_project [file join $dir copies] \
            [file join $::otis_test::tests cases decks $patch]]
        set out [exec env OTIS_RUN_DIR=[file join $dir copy_run] tclsh \
            [file join $root tests decks.test] -match $match 2>@1]
        if {![regexp {decks.test:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $out -> p f]} {
            error "no tcltest counts from the copy: $out"
        }
        return [list $p $f]
    }
}

# ---- what a deck reads: its card and OSDI model are part of its hash (S2.3) -------
# A deck names its card by path; a card changed in place keeps the path.
# The hash is of the deck's text and of the content of each file it
# .includes, .lib's or loads with pre_osdi, so a deck whose card changed
# is run again.

test decks-inputs-1 {the files a deck reads: .include, .inc and .lib FILE SECTION (quoted either way or bare), pre_osdi and osdi, in order, each once; a commented line and a .lib NAME alone (a section's start) are not read} -body {
    otis::decks::inputs [join {
        {* OTIS decks.test: inputs}
        {* .include "/not/read.pm"}
        {.include "/a/card one.pm"}
        {.INC '/b/two.pm'}
        {.lib /c/three.lib tt}
        {.lib section_start}
        {  .include "/a/card one.pm"}
        {.control}
        {pre_osdi /d/model.osdi}
        {osdi /e/other.osdi}
        {.endc}
    } \n]
} -result {{/a/card one.pm} /b/two.pm /c/three.lib /d/model.osdi /e/other.osdi}

namespace eval ::decks_test {
    # A deck that includes the file INC (a resistor r1 between a and 0)
    # and writes the current of a 1 V source.
    proc inc_deck {inc} {
        return "* OTIS decks.test: a deck that includes [file tail $inc]\n.include \"$inc\"\nv1 a 0 1\n.control\npre_set num_threads=1\noptran 1 1 1 0 1n 0\nset wr_vecnames\nset wr_singlescale\ndc v1 1 1 1\nwrdata out.txt i(v1)\nquit\n.endc\n.end\n"
    }
    proc current {dir} {
        return [lindex [dict get [otis::decks::read_wrdata [file join $dir out.txt] 2] rows] 0 1]
    }
}

test decks-inputs-2 {a deck's hash changes when a file it reads changes in place (one digit, same size), for an .include and for a pre_osdi file, and comes back with the content; the text alone the same} -setup {
    set inc [::otis_test::spit [file join $::decks_test::dir card_a.inc] "r1 a 0 1k\n"]
    set osdi [::otis_test::spit [file join $::decks_test::dir fake.osdi] "model 1\n"]
} -body {
    set deck "[decks_test::inc_deck $inc].control\npre_osdi $osdi\n.endc\n"
    set h0 [otis::decks::hash $deck]
    ::otis_test::spit $inc "r1 a 0 2k\n"
    set h1 [otis::decks::hash $deck]
    ::otis_test::spit $osdi "model 2\n"
    set h2 [otis::decks::hash $deck]
    ::otis_test::spit $inc "r1 a 0 1k\n"
    ::otis_test::spit $osdi "model 1\n"
    set h3 [otis::decks::hash $deck]
    list [expr {$h0 ne $h1}] [expr {$h1 ne $h2}] [expr {$h0 ne $h2}] [expr {$h3 eq $h0}]
} -result {1 1 1 1}

test decks-inputs-3 {a card changed in place after a run: the same deck text runs ngspice again and gives the new card's value; unchanged, it comes from the cache} -setup {
    set inc [::otis_test::spit [file join $::decks_test::dir card_b.inc] "r1 a 0 1k\n"]
    set saved $::env(OTIS_CACHE)
    set ::env(OTIS_CACHE) [decks_test::fresh_cache]
} -body {
    set deck [decks_test::inc_deck $inc]
    set n0 $::otis::decks::runs
    set i1 [decks_test::current [lindex [otis::decks::run [list $deck]] 0]]
    set i1b [decks_test::current [lindex [otis::decks::run [list $deck]] 0]]
    set n1 [expr {$::otis::decks::runs - $n0}]
    ::otis_test::spit $inc "r1 a 0 2k\n"
    set i2 [decks_test::current [lindex [otis::decks::run [list $deck]] 0]]
    set n2 [expr {$::otis::decks::runs - $n0}]
    list $n1 $n2 [format %.3g $i1] [format %.3g $i1b] [format %.3g $i2]
} -cleanup {
    set ::env(OTIS_CACHE) $saved
} -result {1 2 -0.001 -0.001 -0.0005}

test decks-inputs-4 {a file a deck reads that is missing, or named by a relative path: OTIS DECK 109 naming the deck and the file, before any run} -body {
    set n0 $::otis::decks::runs
    set a [decks_test::run_fresh [list [decks_test::inc_deck [file join $::decks_test::dir no_such.inc]]]]
    set b [decks_test::run_fresh [list [string map [list [file join $::decks_test::dir no_such.inc] no_such.inc] [decks_test::inc_deck [file join $::decks_test::dir no_such.inc]]]]]
    list [lindex $a 0] [string match "*a deck that includes no_such.inc*no_such.inc*not a readable file*" [lindex $a 1]] \
        [lindex $b 0] [string match "*'no_such.inc', a relative path*" [lindex $b 1]] [expr {$::otis::decks::runs - $n0}]
} -result {{OTIS DECK 109} 1 {OTIS DECK 109} 1 0}

test decks-inputs-5 {a card that reads a file of its own (a relative .include, a .lib with a section): a change in that file changes the deck's hash and runs ngspice again with the new value; ".lib NAME" alone (a section's start in the file read) reads no file; the kit's cards read none} -setup {
    file mkdir [file join $::decks_test::dir nest]
    set inner [::otis_test::spit [file join $::decks_test::dir nest inner.inc] "r1 a 0 1k\n"]
    set inner2 [::otis_test::spit [file join $::decks_test::dir nest inner2.lib] ".lib low\nr2 a 0 1meg\n.endl low\n"]
    set outer [::otis_test::spit [file join $::decks_test::dir nest outer.pm] "* a card that reads two files\n.include inner.inc\n.lib 'inner2.lib' low\n"]
    set saved $::env(OTIS_CACHE)
    set ::env(OTIS_CACHE) [decks_test::fresh_cache]
} -body {
    set deck [decks_test::inc_deck $outer]
    set n0 $::otis::decks::runs
    set read [otis::decks::Reads [::otis_test::slurp $outer] [file dirname $outer]]
    set i1 [decks_test::current [lindex [otis::decks::run [list $deck]] 0]]
    set h1 [otis::decks::hash $deck]
    ::otis_test::spit $inner "r1 a 0 2k\n"
    set h2 [otis::decks::hash $deck]
    set i2 [decks_test::current [lindex [otis::decks::run [list $deck]] 0]]
    ::otis_test::spit $inner2 ".lib low\nr2 a 0 2k\n.endl low\n"
    set h3 [otis::decks::hash $deck]
    set kit {}
    foreach c {7nm_TT.pm 7nm_SS.pm 7nm_FF.pm} {
        set p [otis::kit::card $c]
        lappend kit [llength [otis::decks::Reads [::otis_test::slurp $p] [file dirname $p]]]
    }
    list [expr {$read eq [list text $inner text $inner2]}] [expr {$h1 ne $h2}] [expr {$h2 ne $h3}] \
        [expr {$::otis::decks::runs - $n0}] [format %.4g $i1] [format %.4g $i2] $kit
} -cleanup {
    set ::env(OTIS_CACHE) $saved
} -result {1 1 1 2 -0.001001 -0.000501 {0 0 0}}

test decks-inputs-6 {a file that a card reads that is missing, or that reads itself: OTIS DECK 109 naming the deck, the file and the card it was read through, before any run} -setup {
    file mkdir [file join $::decks_test::dir nest2]
    set outer [file join $::decks_test::dir nest2 outer.pm]
} -body {
    set n0 $::otis::decks::runs
    ::otis_test::spit $outer "* card\n.include gone.inc\n"
    set a [decks_test::run_fresh [list [decks_test::inc_deck $outer]]]
    ::otis_test::spit $outer "* card\n.inc \"./outer.pm\"\n"
    set b [decks_test::run_fresh [list [decks_test::inc_deck $outer]]]
    list [lindex $a 0] [string match "*a deck that includes outer.pm*gone.inc' (through $outer), which is not a readable file*" [lindex $a 1]] \
        [lindex $b 0] [string match "*outer.pm' (through $outer), a file that reads itself*" [lindex $b 1]] \
        [expr {$::otis::decks::runs - $n0}]
} -result {{OTIS DECK 109} 1 {OTIS DECK 109} 1 0}

test decks-inputs-7 {learn's help says what a deck's key covers, as decks::hash does: the text and the content of each file the deck reads, the card's own reads (.include, .inc, .lib) and the OSDI model; not "the sha256 of their text" alone (issue 33)} -body {
    lassign [::otis_test::capture {otis::help learn}] res out
    set t [string map {\n " "} "$res $out"]
    list [regexp {cached by the sha256 of their text and of the content of each file they read} $t] \
        [regexp {\.include, \.inc or \.lib} $t] [regexp {OSDI model} $t] \
        [regexp {sha256 of their text: } $t]
} -result {1 1 1 0}

test decks-planted-3 {hash_text_only.patch (a deck hashed by its text alone, as before issue 23): decks-inputs-2, decks-inputs-3 and decks-inputs-5 fail in the copy} -body {
    decks_test::in_copy hash_text_only.patch {decks-inputs-2 decks-inputs-3 decks-inputs-5}
} -result {0 3}

test decks-planted-6 {card_reads_not_hashed.patch (the files a card reads in turn left out of the hash): decks-inputs-5 fails in the copy, decks-inputs-2 and decks-inputs-3 pass} -body {
    decks_test::in_copy card_reads_not_hashed.patch {decks-inputs-2 decks-inputs-3 decks-inputs-5}
} -result {2 1}

# ---- points off tt that learn's decks must run at (issue 24) -----------------------
# Up to 2026-12-18 the device decks at VDD 0.55 V stopped on a false
# OTIS-NOCONV (the source set with six digits), and stack decks at 0.63 V
# and 25 C, and at -55 C, did not converge (the middle nodes wired in
# series, docs/measuring.md).  The device deck and the 2- and 3-stacks of
# 1 and 15 fins of nmos_rvt and pmos_rvt at three points of the user's
# own with the kit's TT card: each must run clean.  (Run against commit
# 2880991 this case failed 2, 4 and 1 of the 10 decks of the three
# points.)

proc ::decks_test::points_run {} {
    set out {}
    foreach {name vdd temp} {low 0.55 25 cold 0.7 -55 mid 0.63 25} {
        otis::corner $name -models 7nm_TT.pm -vdd $vdd -temp $temp
        set decks {}
        foreach m {nmos_rvt pmos_rvt} {
            lappend decks [otis::learn::device_deck $m 2e-08 1 $otis::learn::nstep]
            foreach nfin {1 15} {
                foreach d {2 3} {lappend decks [otis::learn::stack_deck $m 2e-08 $nfin $d]}
            }
        }
        # one batch a point (OTIS_JOBS at a time); a batch with failed
        # runs is OTIS-103 counting them
        set nbad 0
        if {[catch {otis::decks::run $decks} msg opts]} {
            if {![regexp {^OTIS-103: ([0-9]+) ngspice run\(s\) failed} $msg -> nbad]} {
                return -options $opts $msg
            }
            puts "decks-points-1: $name: [string range $msg 0 300]"
        }
        lappend out $name [llength $decks] $nbad
    }
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    return $out
}

test decks-points-1 {learn's device and stack decks of nmos_rvt and pmos_rvt run clean at 7nm_TT.pm 0.55 V 25 C, 0.7 V -55 C and 0.63 V 25 C} -body {
    decks_test::points_run
} -result {low 10 0 cold 10 0 mid 10 0}

test decks-planted-4 {device_vs_six_digits.patch (device.sp sets the source with $&vsv, six digits): decks-points-1 fails in the copy} -body {
    decks_test::in_copy device_vs_six_digits.patch decks-points-1
} -result {0 1}

test decks-planted-5 {stack_series_wiring.patch (the stack deck with its devices wired in series, as up to 2026-12-18): decks-points-1 fails in the copy} -body {
    decks_test::in_copy stack_series_wiring.patch decks-points-1
} -result {0 1}

test decks-planted-1 {noconv_last_converged.patch (the device template names npt - 1, the last point that converged): decks-noconv-device-1 fails in the copy} -body {
    decks_test::in_copy noconv_last_converged.patch decks-noconv-device-1
} -result {0 1}

test decks-planted-2 {log_any_completion.patch (a warning waits for any later completion): decks-log-4, decks-log-5 and decks-log-real-2 fail in the copy} -body {
    decks_test::in_copy log_any_completion.patch {decks-log-4 decks-log-5 decks-log-real-2}
} -result {0 3}

file delete -force $::decks_test::dir
cleanupTests
