# side_by_side.tcl -- a benchmark (not a test): what the OTIS session costs
# against characterising the same cells by direct ngspice .op runs.
#
# Run from the checkout:   TCLLIBPATH=$PWD tclsh bench/side_by_side.tcl
#
# It measures, with one ngspice job at a time (OTIS_JOBS=1), for the 24
# flip-flops of the kit at tt (DFFHQN x1-x3, DFFHQ x4, DFFLQN x1-x3,
# DFFLQ x4 in R, L and SL):
#   a. the session corner / cells / learn / predict from an EMPTY deck
#      cache: learn's ngspice runs and wall time, predict's wall time and
#      its milliseconds a state;
#   b. a second session (a new tclsh) with the same cache, now full: its
#      ngspice runs (none are expected: any is an error here), learn's
#      wall time (loading the tables) and predict's;
#   c. the direct ngspice .op of every state of the same cells, one run a
#      state (otis::verify::direct_all VDD: read at the high side, as
#      verify's first run of a state), from an empty cache of its own, so
#      that every state runs: its runs and wall time;
#   d. the three side by side, the ratio of the session from an empty
#      cache (a: learn + predict) to the direct runs (c), and predict's
#      milliseconds a state against the goal of 1 ms.
# Each session runs in a tclsh of its own (its messages go to a log in the
# benchmark's folder); wall times are taken inside it with clock
# milliseconds around each command.  The folder is a new one under the
# run folder (OTIS_RUN_DIR, else tests/run of the checkout); its two deck
# caches are deleted at the end, the logs kept.  Any error, and any
# ngspice run in session b, ends the benchmark with a non-zero exit.

set repo [file dirname [file dirname [file normalize [info script]]]]
# The cells: every kit cell of a class OTIS builds (the 24 flip-flops).
set ::auto_path [linsert $::auto_path 0 $repo]
package require otis
set cells [otis::netlist::kit_built]
set goal_ms 1.0

proc fail {msg} {
    puts stderr "side_by_side: FAILED: $msg"
    exit 1
}

# The run folder of the benchmark: new, with two empty deck caches.
if {[info exists ::env(OTIS_RUN_DIR)]} {
    set base [file normalize $::env(OTIS_RUN_DIR)]
} else {
    set base [file join $repo tests run]
}
set dir [file join $base bench_side_by_side_[clock format [clock seconds] -format %Y%m%d_%H%M%S]_[pid]]
if {[file exists $dir]} {fail "$dir exists already"}
file mkdir $dir
set session_cache [file join $dir cache_session]
set direct_cache [file join $dir cache_direct]
foreach c [list $session_cache $direct_cache] {
    file mkdir $c
    if {[llength [glob -nocomplain -directory $c *]]} {fail "deck cache $c is not empty"}
}

# Run SCRIPT in a new tclsh with the package from this checkout, OTIS_JOBS=1,
# the deck cache CACHE and the run folder RUN; its output goes to LOG.
# Returns the dict it prints on its last line after "RESULT".
proc child {name script cache run} {
    global repo dir
    set path [file join $dir $name.tcl]
    set f [open $path w]
    puts $f "set ::auto_path \[linsert \$::auto_path 0 [list $repo]\]"
    puts $f $script
    close $f
    set log [file join $dir $name.log]
    file mkdir $run
    set env [list env -u TCLLIBPATH OTIS_JOBS=1 OTIS_CACHE=$cache OTIS_RUN_DIR=$run]
    if {[catch {exec {*}$env [info nameofexecutable] $path >& $log} msg]} {
        fail "$name: $msg (log: $log)"
    }
    set f [open $log]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set last [lindex $lines end]
    if {[lindex $last 0] ne "RESULT"} {fail "$name: no result line (log: $log)"}
    return [lrange $last 1 end]
}

set session [format {
    package require otis
    set cells %s
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    set confirmed [otis::cells $cells]
    if {$confirmed ne $cells} {error "cells confirmed: $confirmed"}
    set t0 [clock milliseconds]
    set ls [otis::learn -stacks {1 2 3}]
    set t1 [clock milliseconds]
    otis::predict -states all
    set t2 [clock milliseconds]
    set n 0
    dict for {cell rec} $::otis::predicted {incr n [llength [dict get $rec states]]}
    puts [list RESULT learn_runs [dict get $ls runs] learn_decks [dict get $ls decks] \
        learn_s [expr {($t1 - $t0) / 1000.0}] predict_s [expr {($t2 - $t1) / 1000.0}] \
        states $n runs_total $::otis::decks::runs]
} [list $cells]]

set direct [format {
    package require otis
    set cells %s
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells $cells
    # One run a state: the direct .op read at the high side, which gives
    # the state's power (otis::verify runs a second one, read at the low
    # side, as a check; that one is not brute force's cost).
    set t0 [clock milliseconds]
    set d [otis::verify::direct_all VDD]
    set t1 [clock milliseconds]
    set n 0
    dict for {cell states} $d {incr n [llength $states]}
    puts [list RESULT runs $::otis::decks::runs states $n wall_s [expr {($t1 - $t0) / 1000.0}]]
} [list $cells]]

set commit "(not a git checkout)"
catch {set commit [exec git -C $repo rev-parse --short HEAD]}
set dirty ""
catch {if {[exec git -C $repo status --porcelain --untracked-files=no] ne ""} {set dirty " (with changes not committed)"}}
puts "OTIS side-by-side benchmark: the session (learn + predict) against direct ngspice .op runs"
puts "  commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}], [exec nproc] processors, OTIS_JOBS=1"
puts "  cells: [llength $cells] flip-flops at tt (7nm_TT.pm, 0.7 V, 25 C); folder $dir"
flush stdout

set a [child session_a $session $session_cache [file join $dir session_a]]
puts [format "a. session, empty deck cache: learn %d ngspice runs (%d decks), %.1f s; predict %.3f s, %d states, %.2f ms a state" \
    [dict get $a learn_runs] [dict get $a learn_decks] [dict get $a learn_s] [dict get $a predict_s] \
    [dict get $a states] [expr {1000.0 * [dict get $a predict_s] / [dict get $a states]}]]
flush stdout
if {[dict get $a learn_runs] == 0} {fail "session a made no ngspice run: its cache was not empty"}

set b [child session_b $session $session_cache [file join $dir session_b]]
puts [format "b. session, the same cache (full): %d ngspice runs; learn (loading) %.2f s; predict %.3f s, %.2f ms a state" \
    [dict get $b runs_total] [dict get $b learn_s] [dict get $b predict_s] \
    [expr {1000.0 * [dict get $b predict_s] / [dict get $b states]}]]
flush stdout
if {[dict get $b runs_total] != 0} {fail "session b made [dict get $b runs_total] ngspice run(s) with a full cache"}

set c [child direct_c $direct $direct_cache [file join $dir direct_c]]
puts [format "c. direct .op of every state, empty deck cache: %d ngspice runs for %d states, %.1f s" \
    [dict get $c runs] [dict get $c states] [dict get $c wall_s]]
flush stdout
if {[dict get $c runs] != [dict get $c states]} {fail "direct runs: [dict get $c runs] runs for [dict get $c states] states"}
if {[dict get $c states] != [dict get $a states]} {fail "direct states [dict get $c states], session states [dict get $a states]"}

set a_s [expr {[dict get $a learn_s] + [dict get $a predict_s]}]
set b_s [expr {[dict get $b learn_s] + [dict get $b predict_s]}]
set ms_a [expr {1000.0 * [dict get $a predict_s] / [dict get $a states]}]
set ms_b [expr {1000.0 * [dict get $b predict_s] / [dict get $b states]}]
puts ""
puts "d. side by side ([dict get $a states] states, one ngspice job at a time)"
puts [format "   %-40s %13s %12s %12s %12s" "" "ngspice runs" "learn s" "predict s" "total s"]
puts [format "   %-40s %13d %12.1f %12.3f %12.1f" "a. session, empty cache" [dict get $a learn_runs] [dict get $a learn_s] [dict get $a predict_s] $a_s]
puts [format "   %-40s %13d %12.2f %12.3f %12.2f" "b. session, full cache" [dict get $b runs_total] [dict get $b learn_s] [dict get $b predict_s] $b_s]
puts [format "   %-40s %13d %12s %12s %12.1f" "c. direct .op, every state" [dict get $c runs] - - [dict get $c wall_s]]
puts [format "   ratio a / c (session from an empty cache / direct runs): %.3f" [expr {$a_s / [dict get $c wall_s]}]]
puts [format "   predict: %.2f ms a state in a, %.2f ms in b; goal at most %.1f ms: %s" $ms_a $ms_b $goal_ms \
    [expr {max($ms_a, $ms_b) <= $goal_ms ? "met" : "NOT MET"}]]

file delete -force $session_cache $direct_cache
puts "   (deck caches deleted; logs kept in $dir)"
