* OTIS function check (S4.4) of a flip-flop with more inputs than a
* clock and one data pin (the scan flops SDFH, SDFL; the set/reset flop
* DFFASRHQN): transient of @CELL@ at corner @CORNER@ (@CARD@, @VDD@ V,
* @TEMP@ C).  The cell's inputs are driven by PWL sources between 0 and
* VDD, one input changing at a time, each input vector held for a step
* (the vectors, seq_vectors, and the step are in
* otis/verify_function.tcl: a walk that makes every single-input change
* from every vector of the clock and three inputs once, then a D flop's
* edge stimulus with the second and third inputs high); the output is
* loaded by @CLOAD@; the waveforms are written to out.txt, where the
* output is sampled once a vector and read between a change and its
* sample where the Liberty keeps its value.
*
* What the check asks (the Liberty's own ff group decides the expected
* level at each sample, not the class): the output takes next_state at
* each active clock edge (for the scan flops at all 8 values of D, SE,
* SI: SE high takes SI, low D), holds across the inactive edges and
* every data change; clear and preset override the clock at both clock
* levels and across an active edge, both active give what
* clear_preset_var1/2 write, and each released while the other is still
* active leaves the other's value.
*
* Step control as in transient.sp (the flop check's deck, whose header
* tells the measurements behind it): chgtol 1e-18 C and a @TMAX@ s
* maximum step; the same options, rerun here on these cells.  Measured
* on the 27 cells (SDFH, SDFL x1-x4 and DFFASRHQN x1, in R, L, SL),
* 2026-12-17, by a script (not a test): otis::corner tt, otis::cells of
* the 27, learn -stacks {1 2 3}, predict -states all, write_lib, then
* ::otis::verify::function_prefetch of the 27 and
* ::otis::verify::function of each against that Liberty (OTIS_JOBS=2, a
* machine shared with other jobs; the deck text differing from today's
* only in this header).  27 of 27 passed; none stopped.  The output
* went at most 0.016 V below 0 V and 0.021 V above VDD; it was inside
* the band of its new rail at most 54 ps after the input change
* (SDFHx3_R, a rising clock edge; the sample is 200 ps after it);
* across the changes where the Liberty keeps the output it moved at most
* 0.004 V on the scan flops and 0.028 V on the set/reset flop
* (DFFASRHQNx1_SL, CLK rising with RESETN low: QN held high dips).
* 11925 to 12244 time points; 4.9 to 10.6 s a run (wall time from the
* deck's writing to its end, two runs at a time).
* reltol, abstol and vntol are ngspice's defaults.  Bounded by count:
* itl1 Newton iterations for the operating point, itl4 a time point; a
* run that cannot go on stops with an error in its log, which fails the
* check.
.include "@CARD@"
.option temp=@TEMP@ chgtol=1e-18 itl1=100 itl4=10
@SUBCKT@
vvdd VDD 0 @VDD@
vvss VSS 0 0
@SOURCES@
xdut @NODES@ @CELL@
@LOADS@
.control
pre_set num_threads=1
pre_osdi @OSDI@
* operating point by Newton, gmin and source stepping, each bounded by
* count; the pseudo-transient operating point is switched off (step 0)
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=9
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata out.txt @VECTORS@
quit
.endc
.end
