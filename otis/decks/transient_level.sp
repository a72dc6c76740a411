* OTIS function check (S4.4) of a latch or clock gate: transient of
* @CELL@ at corner @CORNER@ (@CARD@, @VDD@ V, @TEMP@ C).  The cell's
* inputs are driven by PWL sources between 0 and VDD, one input changing
* at a time, each input vector held for a step (the vectors and the
* step are in otis/verify_function.tcl: latch_vectors, gate_vectors,
* level_timing); the output is loaded by @CLOAD@; the waveforms are
* written to out.txt, where the output is sampled once a vector and read
* between a change and its sample where the Liberty keeps its value.
*
* What the check asks of each class (the Liberty's own latch group or
* statetable decides the expected level at each sample, not the class):
*   latch (DHL transparent while CLK is high, DLL while it is low): with
*     the clock at its transparent level Q follows D up and down; at the
*     other level a change of D, either way, with 0 or with 1 held, does
*     not reach Q; the latch closes on D 0 and 1 and opens onto a D equal
*     to and unlike the held value;
*   clock gate (ICG, every drive and the DC variants): GCLK rises with
*     CLK only when ENA or SE (or both) was high before the rising edge;
*     a change of ENA or SE while CLK is high, either way, does not reach
*     GCLK (it stays, without a glitch out of the rail band) and shows at
*     the next rising edge; changes while CLK is low leave GCLK low.
*
* Step control as in transient.sp (the flop check's deck, whose header
* tells the measurements behind it): chgtol 1e-18 C and a @TMAX@ s
* maximum step; the same options, rerun here on the latches and clock
* gates.  Measured on the 48 latch and clock-gate cells of the kit (DHL,
* DLL x1-x3, ICG x1-x5 and the DC variants x2p67, x4, x5p33, x6p67, x8,
* in R, L, SL), 2026-12-17, by a script (not a test): otis::corner tt,
* otis::cells of the 48, learn -stacks {1 2 3}, predict -states all,
* write_lib, then ::otis::verify::function of each against that Liberty,
* one after the other (OTIS_JOBS=2, a machine shared with other jobs).
* 48 of 48 passed in each of three sessions (the deck text differing
* only in this header; the second with a deck cache of its own, so that
* every deck ran).  None stopped.  The output went at most 0.042 V below
* 0 V (ICGx2p67DC_R, as CLK rises, just before GCLK rises) and 0.053 V
* above VDD (ICGx5p33DC_R, as CLK falls, just before GCLK falls), each a
* smooth swing over some 10 ps in the waveform, not a step-to-step
* alternation; the output was inside the band of its new rail at most
* 39.4 ps after the input change (DLLx3_R; the sample is 200 ps after
* it); across the changes where the Liberty keeps the output it moved
* at most 0.006 V.  3082 to 3771 time points; where the deck ran, the
* check took 0.7 to 1.5 s a latch, 1.1 to 3.4 s an ICG x1-x5 and 2.5 to
* 5.4 s a DC variant (wall time of the call, about 0.2 s of it reading
* and judging; second and third sessions).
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
