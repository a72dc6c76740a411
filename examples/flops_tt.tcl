# Every flip-flop of the kit at tt: DFFHQN x1-x3, DFFHQ x4, DFFLQN x1-x3
# and DFFLQ x4 in R, L and SL (24 cells, CI's fixed list).
# Run from the repository root:  TCLLIBPATH=$PWD tclsh examples/flops_tt.tcl
# It writes otis_flops_tt.lib (and otis_flops_tt.cells/) in the current
# folder, and beside it one library per flavour, otis_flops_tt_R.lib,
# otis_flops_tt_L.lib and otis_flops_tt_SL.lib (libraries otis_tt_R,
# otis_tt_L, otis_tt_SL), which write_lib prints and the script prints
# again below; the run folder (tables, deck cache) is $OTIS_RUN_DIR, by
# default ./otis_run.  learn prints each model's subthreshold slope (S4.7);
# verify prints every state (surrogate, direct, error), the S4.1, S2.8
# and S4.2 verdicts with a histogram per flavour, explain's split by
# mechanism and the slope against direct runs (S4.9), and the S4.4 check
# of each cell.
package require otis
otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
set cells {}
foreach f {R L SL} {
    foreach c {DFFHQNx1 DFFHQNx2 DFFHQNx3 DFFHQx4 DFFLQNx1 DFFLQNx2 DFFLQNx3 DFFLQx4} {
        lappend cells ${c}_ASAP7_75t_$f
    }
}
otis::cells $cells
otis::learn -stacks {1 2 3}
otis::predict -states all
otis::write_lib otis_flops_tt.lib
dict for {flavour path} $otis::liberty::flavour_files {
    puts "flavour $flavour: $path"
}
otis::verify
