* OTIS function check (S4.4): transient of @CELL@ at corner @CORNER@
* (@CARD@, @VDD@ V, @TEMP@ C).  The cell's inputs are driven by PWL
* sources between 0 and VDD, each output is loaded by @CLOAD@; the
* waveforms are written to out.txt for sampling around each clock edge.
.include "@CARD@"
.option temp=@TEMP@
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
