* OTIS function check (S4.4): transient of @CELL@ at corner @CORNER@
* (@CARD@, @VDD@ V, @TEMP@ C).  The cell's inputs are driven by PWL
* sources between 0 and VDD, each output is loaded by @CLOAD@; the
* waveforms are written to out.txt for sampling around each clock edge.
*
* Step control.  ngspice's truncation-error test bounds each charge's
* error by reltol x max(|q|, chgtol) / step.  Its default chgtol, 1e-14 C,
* is larger than every charge in these cells (the 1 fF load at 0.7 V
* holds 7e-16 C; a 1-fin device that is on holds 2.9e-17 to 3.6e-17 C on
* its gate and half that on drain and source, .op of the n and p devices
* in rvt, lvt and slvt), so with it the test never shortens a step: the
* step grows back to its maximum within a few steps of each input corner
* and stays there through the output edges, the trapezoidal rule rings
* (QN alternated in sign from step to step and went 0.04 V past the
* rails), and Newton fails on a step across an output edge.  After one
* such failure no shorter step converged: ngspice cut the step down to
* its floor (1e-11 of the maximum step) and stopped with "Timestep too
* small".  Measured with a 5 ps maximum step on the 24 flip-flops of the
* kit (DFFHQN x1-x3, DFFHQ x4, DFFLQN x1-x3, DFFLQ x4 in R, L, SL): 18 of
* 24 runs stopped so; with chgtol 1e-16 C 12 stopped, 1e-17 C 3, 1e-18 C
* none; with the default chgtol and a 3 ps maximum step 4 stopped, 2 ps
* none.  (A likely cause, read in ngspice's source, not measured: its
* OSDI device load evaluates the devices at the last Newton iterate and
* has no predictor, so each retry starts where the failed solve stopped.
* Short steps forced by a breakpoint from the same accepted point went
* on, until a later long step failed in the same way.)
* So the deck takes both: chgtol 1e-18 C, under the charge of every
* device that is on by a factor of 15 or more, makes the test follow the
* charges, and a 2 ps maximum step (@TMAX@ s, set by the check) keeps a
* second margin: with both, none of the 24 stopped, nor with the load at
* 0.5 or 2 fF or the input edges at 10 or 40 ps (chgtol 1e-18 C alone
* stopped 4 of 24 with 40 ps edges).  The waveform then stays within
* 0.017 V below 0 V and 0.029 V above VDD, as with a 1 ps maximum step.
* Those measurements used the earlier 14-edge stimulus (about 4000 time
* points, 2 to 3 s a run).  With the 22-edge stimulus of today (the
* check's `data`), rerun on the 24 flip-flops with chgtol 1e-18 C and
* the 2 ps step: none stopped, the output stayed within 0.017 V below 0 V
* and 0.029 V above VDD, 6200 to 6400 time points, 2.4 to 4.4 s a run
* (two sessions of the 24, on a machine shared with other jobs).
* reltol, abstol and vntol are ngspice's defaults.  Bounded by count:
* itl1 Newton iterations for the
* operating point, itl4 a time point; a run that cannot go on stops with
* an error in its log, which fails the check.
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
