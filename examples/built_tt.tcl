# Every kit cell of a class OTIS builds, at tt: the 24 flip-flops
# (DFFHQN x1-x3, DFFHQ x4, DFFLQN x1-x3, DFFLQ x4), the 24 scan flops
# (SDFH and SDFL x1-x4), the set/reset flop DFFASRHQN x1, the 18 latches
# (DHL and DLL x1-x3) and the 30 clock gates (ICG x1-x5 and the DC drives
# x2p67, x4, x5p33, x6p67, x8), each in R, L and SL: 99 cells, CI's fixed
# list.
# Run from the repository root:  TCLLIBPATH=$PWD tclsh examples/built_tt.tcl
# It writes otis_built_tt.lib (and otis_built_tt.cells/) in the current
# folder, and beside it one library per flavour, otis_built_tt_R.lib,
# otis_built_tt_L.lib and otis_built_tt_SL.lib; the run folder (tables,
# deck cache) is $OTIS_RUN_DIR, by default ./otis_run.  verify prints
# every state (surrogate, direct, error), the S4.1, S2.8 and S4.2
# verdicts, S4.9 and the S4.4 check of each cell; then this script
# prints, for each class and flavour, the number of states written, the
# worst S4.1 error (the error of greatest magnitude, signed) and the
# S4.2 median |error| against the kit's shipped values.
package require otis
otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
otis::cells [otis::netlist::kit_built]
otis::learn -stacks {1 2 3}
otis::predict -states all
otis::write_lib otis_built_tt.lib
set r [otis::verify]
set worst [dict create]
set states [dict create]
foreach p [dict get $r s41 points] {
    set cell [dict get $p cell]
    set k [list [otis::netlist::class $cell] [otis::kit::flavour $cell]]
    dict incr states $k
    if {![dict exists $worst $k] || abs([dict get $p rel]) > abs([lindex [dict get $worst $k] 0])} {
        dict set worst $k [list [dict get $p rel] $cell [dict get $p when]]
    }
}
set kit [dict create]
foreach p [otis::verify::kit_pairs [otis::verify::entries otis_built_tt.lib [dict keys $::otis::cells]] tt] {
    set cell [dict get $p cell]
    dict lappend kit [list [otis::netlist::class $cell] [otis::kit::flavour $cell]] \
        [expr {abs([otis::stats::relerr [dict get $p ours] [dict get $p kit]])}]
}
puts [format "%-7s %-3s %6s  %-52s %s" class fl states "worst S4.1 error (state)" "S4.2 median |error|"]
foreach class {DFFHQN DFFHQ DFFLQN DFFLQ SDFH SDFL DFFASRHQN DHL DLL ICG} {
    foreach fl {R L SL} {
        set k [list $class $fl]
        if {![dict exists $worst $k]} continue
        lassign [dict get $worst $k] rel cell when
        puts [format "%-7s %-3s %6d  %+6.2f%% %-44s %5.1f%%" $class $fl [dict get $states $k] \
            [expr {100 * $rel}] "($cell $when)" [expr {100 * [otis::stats::median [dict get $kit $k]]}]]
    }
}
