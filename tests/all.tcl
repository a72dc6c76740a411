# all.tcl -- run every tests/*.test and total the results.
#
#   tclsh tests/all.tcl ?tcltest options?
#
# Each test file runs in its own tclsh process (as tcltest::runAllTests
# does without -singleproc), so one file's state, a crash or an [exit]
# cannot touch another.  The options given here (-constraints knownMiss,
# -verbose, -match ...) are passed to every file.  A file's output is
# shown as it runs; its counts are read from the line tcltest's
# cleanupTests prints ("FILE:\tTotal\tN\tPassed\tN\tSkipped\tN\tFailed\tN").
#
# A file that does not print that line (it failed to load, crashed, or
# never called cleanupTests), or that exits with a non-zero status,
# counts as one failure more.  No test file at all is a failure too.
#
# The last line printed is "N passed, N failed, N skipped"; the exit
# status is 1 when anything failed, else 0.
set ::all_start [clock milliseconds]

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
cd $repo

set tclsh [info nameofexecutable]
set files [lsort [glob -nocomplain -directory $here -types f *.test]]

set passed 0
set failed 0
set skipped 0
set bad {}

if {[llength $files] == 0} {
    puts "all.tcl: no test files found in $here"
    incr failed
    lappend bad "(no test files)"
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout
    set counted 0
    set chan [open |[list $tclsh $file {*}$::argv 2>@1] r]
    while {[gets $chan line] >= 0} {
        puts $line
        if {[regexp {^(\S+):\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} \
                $line -> who t p s f] && $who eq $name} {
            incr passed $p
            incr skipped $s
            incr failed $f
            incr counted
            if {$t != $p + $s + $f} {
                puts "all.tcl: $name: Total $t is not Passed+Skipped+Failed; counted as a failure"
                incr failed
            }
            if {$f > 0} {
                lappend bad $name
            }
        }
    }
    flush stdout
    set status 0
    if {[catch {close $chan} msg opts]} {
        set status [lindex [dict get $opts -errorcode] end]
        if {$status eq "" || ![string is integer -strict $status]} {
            set status "?"
        }
        puts "all.tcl: $name: exited with status $status: $msg"
    }
    if {$counted == 0} {
        puts "all.tcl: $name: no tcltest totals line (failed to load, crashed or no cleanupTests); counted as a failure"
        incr failed
        lappend bad $name
    } elseif {$status ne "0"} {
        puts "all.tcl: $name: non-zero exit; counted as a failure"
        incr failed
        lappend bad $name
    }
}

if {[llength $bad]} {
    puts "Files with failures: [lsort -unique $bad]"
}
puts "all.tcl: [format %.0f [expr {([clock milliseconds] - $::all_start) / 1000.0}]] s for all test files (S4.8: 60 minutes)"
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
