# The specification's S1 session at tt, as it stands there.
# Run from the repository root:  TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl
# It writes otis_tt.lib (and otis_tt.cells/) in the current folder, and
# beside it one library per flavour of the cells built, otis_tt_R.lib and
# otis_tt_L.lib, whose paths write_lib prints (OTIS-59); the run folder
# (tables, deck cache) is $OTIS_RUN_DIR, by default ./otis_run.
# All eight names are built: otis::cells reports ASYNC_DFFHx1_ASAP7_75t_R,
# which the kit does not have, and characterises the kit's set/reset flop
# DFFASRHQNx1_ASAP7_75t_R in its place (OTIS-33).
package require otis
otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
otis::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_SL ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R ASYNC_DFFHx1_ASAP7_75t_R}
otis::learn -stacks {1 2 3}
otis::predict -states all
otis::explain DFFHQNx1_ASAP7_75t_R {CLK&!D&QN}
otis::write_lib otis_tt.lib
otis::verify -unseen 40
