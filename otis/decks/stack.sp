* OTIS stack sweep: @DEPTH@ x @MODEL@ nfin=@NFIN@ l=@L@ in series, all off.
* Frame: the stack's rail end (s0) sits at 0 V, where its current is read;
* gates at @VG@ V and bodies at @VB@ V relative to it; the far end (top) is
* swept from 0 to @VSTOP@ V (the supply across the stack) in @NSTEP@ steps.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000 itl2=1000
vtop top 0 0
vg g 0 @VG@
vb b 0 @VB@
vms s0 0 0
@DEVICES@
.control
pre_set num_threads=1
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vtop 0 @VSTOP@ @STEP@
wrdata out.txt v(top) i(vms) @NODES@
quit
.endc
.end
