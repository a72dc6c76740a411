# side_by_side.tcl -- a benchmark (not a test): what the OTIS session costs
# against the fastest honest way to get the same numbers, a plain ngspice
# .op of each state (bench/baseline.tcl).
#
# Run from the checkout:   TCLLIBPATH=$PWD tclsh bench/side_by_side.tcl
#
# For the 24 flip-flops of the kit at tt (DFFHQN x1-x3, DFFHQ x4, DFFLQN
# x1-x3, DFFLQ x4 in R, L and SL; 192 states), once with one ngspice job
# at a time (OTIS_JOBS=1) and once with one job a processor, it measures,
# side by side in one run:
#   a. the session (corner, cells, learn -stacks {1 2 3}, predict,
#      write_lib) from an EMPTY deck cache;
#   b. a second session, a new tclsh with the same cache, now full (any
#      ngspice run in it is an error here);
#   c. the baseline: every state by a plain .op (bench/baseline.tcl, its
#      kept method), from an empty cache of its own, its powers checked
#      there against otis::verify's direct runs within max(5%, 1 pW) (a
#      baseline that disagrees is an error, not a figure).
# Each runs as a child tclsh under /usr/bin/time -v (the baseline's as
# bench/baseline.tcl runs it): wall time, and the peak resident memory of
# the largest single process of its tree (the tclsh or one ngspice); the
# ngspice runs each made.  Then the ratios and
# issue 15's goals, judged here and printed, never asserted by a test:
# the session from an empty cache in less wall time than the baseline
# with one job each; its peak memory at most 200 MiB; learn with the
# cache full at most 1 s.  The folder is a new one under the run folder
# (OTIS_RUN_DIR, else tests/run of the checkout); its deck caches are
# deleted at the end, the logs kept.  Any error ends the benchmark with a
# non-zero exit.

set repo [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 $repo]
package require otis
source [file join $repo bench baseline.tcl]
set cells [lsearch -all -inline -regexp [otis::netlist::kit_built] {^DFF[HL]Q}]
set goals {wall_ratio 1.0 peak_mib 200 learn_full_s 1.0}

proc fail {msg} {
    puts stderr "side_by_side: FAILED: $msg"
    exit 1
}
if {[llength $cells] != 24} {fail "[llength $cells] flip-flops in the kit's built classes, not 24"}

if {[info exists ::env(OTIS_RUN_DIR)]} {
    set base [file normalize $::env(OTIS_RUN_DIR)]
} else {
    set base [file join $repo tests run]
}
set dir [file join $base bench_side_by_side_[clock format [clock seconds] -format %Y%m%d_%H%M%S]_[pid]]
if {[file exists $dir]} {fail "$dir exists already"}
file mkdir $dir

# Run SCRIPT in a new tclsh under /usr/bin/time -v with the package from
# this checkout, OTIS_JOBS=JOBS, the deck cache CACHE and the run folder
# RUN; its output goes to NAME.log.  Returns the dict it prints on its
# last line after "RESULT", with wall_s and peak_kib from time's report.
proc child {name script jobs cache run} {
    global repo dir
    set path [file join $dir $name.tcl]
    set f [open $path w]
    puts $f "set ::auto_path \[linsert \$::auto_path 0 [list $repo]\]"
    puts $f $script
    close $f
    set log [file join $dir $name.log]
    set tlog [file join $dir $name.time]
    file mkdir $run $cache
    set env [list env -u TCLLIBPATH OTIS_JOBS=$jobs OTIS_CACHE=$cache OTIS_RUN_DIR=$run]
    if {[catch {exec /usr/bin/time -v -o $tlog {*}$env [info nameofexecutable] $path >& $log} msg]} {
        fail "$name: $msg (log: $log)"
    }
    set f [open $log]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set last [lindex $lines end]
    if {[lindex $last 0] ne "RESULT"} {fail "$name: no result line (log: $log)"}
    set r [lrange $last 1 end]
    set f [open $tlog]
    set t [read $f]
    close $f
    if {![regexp {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([0-9:.]+)} $t -> el]
            || ![regexp {Maximum resident set size \(kbytes\): ([0-9]+)} $t -> kib]} {
        fail "$name: /usr/bin/time gave no wall time or peak memory ($tlog)"
    }
    set s 0.0
    foreach part [split $el :] {set s [expr {60.0 * $s + $part}]}
    return [dict merge $r [dict create wall_s $s peak_kib $kib]]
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
    otis::write_lib [file join $::env(OTIS_RUN_DIR) otis_bench.lib]
    set n 0
    dict for {cell rec} $::otis::predicted {incr n [llength [dict get $rec states]]}
    puts [list RESULT learn_runs [dict get $ls runs] learn_decks [dict get $ls decks] \
        learn_s [expr {($t1 - $t0) / 1000.0}] predict_s [expr {($t2 - $t1) / 1000.0}] \
        states $n runs $::otis::decks::runs]
} [list $cells]]

set commit "(not a git checkout)"
catch {set commit [exec git -C $repo rev-parse --short HEAD]}
set dirty ""
catch {if {[exec git -C $repo status --porcelain --untracked-files=no] ne ""} {set dirty " (with changes not committed)"}}
set ncpu [exec nproc]
puts "OTIS side-by-side benchmark: the session against a plain .op a state (bench/baseline.tcl)"
puts "  commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}], $ncpu processors"
puts "  cells: [llength $cells] flip-flops at tt (7nm_TT.pm, 0.7 V, 25 C); folder $dir"
flush stdout

set rows {}
foreach jobs [list 1 $ncpu] {
    set sc [file join $dir cache_session_$jobs]
    set a [child session_a_$jobs $session $jobs $sc [file join $dir session_a_$jobs]]
    if {[dict get $a learn_runs] == 0} {fail "session a ($jobs jobs) made no ngspice run: its cache was not empty"}
    set b [child session_b_$jobs $session $jobs $sc [file join $dir session_b_$jobs]]
    if {[dict get $b runs] != 0} {fail "session b ($jobs jobs) made [dict get $b runs] ngspice run(s) with a full cache"}
    # the baseline times its own child (an empty cache of its own) and
    # checks its powers against the direct runs outside that time
    if {[catch {::bench::baseline::run $cells $jobs} c]} {fail "baseline ($jobs jobs): $c"}
    if {[dict get $c states] != [dict get $a states]} {
        fail "baseline states [dict get $c states], session states [dict get $a states]"
    }
    dict set rows $jobs [list $a $b $c]
    file delete -force $sc
}

puts ""
puts [format "%-6s %-38s %8s %9s %10s %9s %10s" jobs "" "runs" "wall s" "peak MiB" "learn s" "predict s"]
dict for {jobs abc} $rows {
    lassign $abc a b c
    foreach {label r} [list "a. session, empty cache" $a "b. session, cache full" $b "c. baseline (.op a state, [dict get $c method])" $c] {
        set learn [expr {[dict exists $r learn_s] ? [format %.2f [dict get $r learn_s]] : "-"}]
        set pred [expr {[dict exists $r predict_s] ? [format %.3f [dict get $r predict_s]] : "-"}]
        set runs [expr {[dict exists $r learn_runs] ? [dict get $r runs] : [dict get $r runs]}]
        puts [format "%-6s %-38s %8d %9.2f %10.1f %9s %10s" $jobs $label $runs \
            [dict get $r wall_s] [expr {[dict get $r peak_kib] / 1024.0}] $learn $pred]
    }
    puts [format "%-6s %-38s a/c wall %.2f, a/c peak memory %.1f, b/c wall %.2f" $jobs "ratios" \
        [expr {[dict get $a wall_s] / [dict get $c wall_s]}] \
        [expr {double([dict get $a peak_kib]) / [dict get $c peak_kib]}] \
        [expr {[dict get $b wall_s] / [dict get $c wall_s]}]]
}
lassign [dict get $rows 1] a1 b1 c1
set ratio [expr {[dict get $a1 wall_s] / [dict get $c1 wall_s]}]
set peak 0
dict for {jobs abc} $rows {
    foreach r [lrange $abc 0 1] {set peak [expr {max($peak, [dict get $r peak_kib])}]}
}
set learn_full 0.0
dict for {jobs abc} $rows {set learn_full [expr {max($learn_full, [dict get [lindex $abc 1] learn_s])}]}
puts ""
puts "goals (issue 15), judged here:"
puts [format "  session from an empty cache / baseline, one job each: %.2f (goal below %.1f): %s" $ratio \
    [dict get $goals wall_ratio] [expr {$ratio < [dict get $goals wall_ratio] ? "met" : "NOT MET"}]]
puts [format "  session's peak memory, either session, either job count: %.1f MiB (goal at most %d MiB): %s" \
    [expr {$peak / 1024.0}] [dict get $goals peak_mib] [expr {$peak / 1024.0 <= [dict get $goals peak_mib] ? "met" : "NOT MET"}]]
puts [format "  learn with the cache full: %.2f s at most (goal at most %.1f s): %s" $learn_full \
    [dict get $goals learn_full_s] [expr {$learn_full <= [dict get $goals learn_full_s] ? "met" : "NOT MET"}]]
puts "  (deck caches deleted; logs kept in $dir)"
