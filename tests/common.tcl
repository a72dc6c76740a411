# common.tcl -- sourced by every tests/*.test file.
#   - finds the package in this checkout
#   - a tolerance matcher for tcltest (-match tol)
#   - the constraint knownMiss: a case that fails today, kept and listed
#     in UNMET.md; it runs only with -constraints knownMiss
#   - otis_test::copy_project: a copy of the project with a patch applied
#   - otis_test::pipeline: the session of the built cells (every kit
#     cell of a built class, in otis_test::built), run once into the
#     tests' run folder (ngspice decks are cached)

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::otis_test {
    variable repo [file dirname [file dirname [file normalize [info script]]]]
    variable tests [file join $repo tests]
}
if {[lsearch -exact $::auto_path $::otis_test::repo] < 0} {
    set ::auto_path [linsert $::auto_path 0 $::otis_test::repo]
}
if {![info exists ::env(OTIS_RUN_DIR)]} {
    set ::env(OTIS_RUN_DIR) [file join $::otis_test::tests run]
}
if {![info exists ::env(OTIS_CACHE)]} {
    set ::env(OTIS_CACHE) [file join $::env(OTIS_RUN_DIR) cache]
}
package require otis

testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

# -match tol: expected is {value rel ?abs?}; the result must lie within
# max(rel*|value|, abs) of value.  Lists compare element by element.
proc ::otis_test::tolMatch {expected actual} {
    lassign $expected want rel abs
    if {$abs eq ""} {set abs 0}
    if {[llength $want] != [llength $actual]} {return 0}
    foreach w $want a $actual {
        if {![string is double -strict $a]} {return 0}
        if {abs($a - $w) > max($rel * abs($w), $abs)} {return 0}
    }
    return 1
}
customMatch tol ::otis_test::tolMatch

# The text of the file PATH; write TEXT to PATH (returns PATH).
proc ::otis_test::slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}
proc ::otis_test::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# The errorcode of SCRIPT run in the caller, or "no error: RESULT".
proc ::otis_test::code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [dict get $opts -errorcode]
    }
    return "no error: $msg"
}

# Run SCRIPT in the caller with stdout captured: returns {result output}.
# An error of SCRIPT is raised again after stdout is restored.
namespace eval ::otis_test {variable captured ""}
proc ::otis_test::sink {cmd handle args} {
    variable captured
    switch -- $cmd {
        initialize {return {initialize finalize write}}
        finalize {return}
        write {append captured [lindex $args 0]; return ""}
    }
}
proc ::otis_test::capture {script} {
    variable captured ""
    flush stdout
    chan push stdout ::otis_test::sink
    set code [catch {uplevel 1 $script} res opts]
    flush stdout
    chan pop stdout
    if {$code == 1} {return -options $opts $res}
    return [list $res $captured]
}

# Copy the project (without .git and run folders) to a new folder under
# DIR and apply PATCH (a path) there with patch -p1.  Returns the copy's
# root.  A patch that does not apply is an error.
proc ::otis_test::copy_project {dir patch} {
    variable repo
    set dest [file join $dir [file rootname [file tail $patch]]]
    file delete -force $dest
    file mkdir $dest
    foreach item [glob -nocomplain -directory $repo -tails * .ci] {
        if {$item in {tests .git}} continue
        file copy -force [file join $repo $item] [file join $dest $item]
    }
    file mkdir [file join $dest tests]
    foreach item [glob -nocomplain -directory [file join $repo tests] -tails *] {
        if {$item eq "run"} continue
        file copy -force [file join $repo tests $item] [file join $dest tests $item]
    }
    exec patch -p1 -d $dest --no-backup-if-mismatch -s -i [file normalize $patch]
    return $dest
}

# Run a Tcl script in a fresh tclsh whose package path is ROOT (a copy
# of the project, or the project).  Returns the last line it prints,
# which such scripts make a Tcl dict.
proc ::otis_test::run_in {root script} {
    set f [file tempfile path otis_script.tcl]
    puts $f "set ::auto_path \[linsert \$::auto_path 0 [list $root]\]"
    puts $f $script
    close $f
    # The child finds the package only through ROOT: TCLLIBPATH is cleared.
    set out [exec env -u TCLLIBPATH tclsh $path 2>@1]
    file delete $path
    return [lindex [split [string trimright $out \n] \n] end]
}

# The cells CI builds: every kit cell of a built class, in the three
# flavours (the 24 flip-flops, 24 scan flops, 3 set/reset flops, 18
# latches and 30 clock gates: 99; tests/kit.test case kit-class-2 names
# them).
namespace eval ::otis_test {
    variable built [::otis::netlist::kit_built]
}

# The session of the built cells at tt (corner, cells, learn, predict,
# write_lib, verify), into the tests' run folder; run once per test file
# (the deck cache makes a second run make no ngspice run).  Returns dict
# {lib learn verify}.
proc ::otis_test::pipeline {} {
    variable pipeline
    variable built
    if {[info exists pipeline]} {return $pipeline}
    set dir $::env(OTIS_RUN_DIR)
    file mkdir $dir
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells $built
    set learn [otis::learn -stacks {1 2 3}]
    otis::predict -states all
    set lib [otis::write_lib [file join $dir otis_tt.lib]]
    set verify [otis::verify -lib $lib]
    set pipeline [dict create lib $lib learn $learn verify $verify]
    return $pipeline
}

# The Liberty the pipeline wrote (with its .cells folder beside it).
proc ::otis_test::lib {} {
    return [dict get [pipeline] lib]
}
