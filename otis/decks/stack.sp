* OTIS stack sweep: @DEPTH@ x @MODEL@ l=@L@ nfin=@NFIN@ in series, all off
* The stack's rail end (s0) sits at 0 V behind an ammeter, where its
* current is read; gates and bodies sit at 0 V (the off rail, in a frame
* whose 0 V is the stack's rail end); its
* far end (top) is driven from v(topr) by a Norton drive (a VCCS of @GN@ S
* into a @RN@ ohm shunt), which has no branch current for Newton to
* resolve.  v(topr) is swept from @VSTOP@ V (the supply across the stack)
* down to 0 in @NSTEP@ steps: from a cold start at 0 V the floating stack
* nodes do not converge by Newton, gmin or source stepping (the earlier
* sweep upwards from 0 reached its first point only through the
* pseudo-transient operating point), while from the supply each point
* starts from the last.  A sweep that stops short (a point that did not
* converge within the iteration limits) ends ngspice with status 1 and a
* line OTIS-NOCONV naming that point: the sweep's vectors hold the points
* that converged (ngspice 45), so the point that did not is point npt,
* counted from 0 (npt is 0 when the first point fails: the sweep then
* leaves no vectors).
.include "@CARD@"
* Tolerances and iteration limits: a floating stack node converges
* slowly (with reltol 1e-6, abstol 1e-18 or 100 iterations a point, the
* 3-stack of 1 fin did not converge at all); these are the values the
* stack decks have had from the start.
.option temp=@TEMP@ reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000 itl2=1000
vtop topr 0 0
vg g 0 0
vb b 0 0
vms s0 0 0
gt 0 top topr 0 @GN@
rt top 0 @RN@
@DEVICES@
* A starting guess for the floating nodes (@GUESS@ V a device up from the
* rail end, where the sweeps find them): from a cold start the 3-stack of
* one-fin pmos_rvt "converged" to a node at -1.7e20 V carrying no
* current.  The reader rejects any node off the rails.
.nodeset @NODESET@
.control
pre_set num_threads=1
pre_osdi @OSDI@
* operating point by Newton, gmin and source stepping, each bounded by
* count; the pseudo-transient operating point is switched off (step 0)
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=12
let npt = 0
echo OTIS-SWEEP Vtop from @VSTOP@ V to 0
dc vtop @VSTOP@ @ZEROX@ @MSTEP@
let npt = length(v(topr))
if npt < @NPOINTS@
  let vtv = @VSTOP@ - npt * @STEP@
  echo OTIS-NOCONV Vtop = $&vtv V (the point that did not converge)
  quit 1
end
wrdata out.txt v(topr) i(vms) v(top) @VECTORS@
quit
.endc
.end
