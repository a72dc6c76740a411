* OTIS stack sweep: @DEPTH@ x @MODEL@ l=@L@ nfin=@NFIN@ in series, all off
* The stack's rail end (s0) sits at 0 V behind an ammeter, where its
* current is read; gates and bodies sit at 0 V (the off rail, in a frame
* whose 0 V is the stack's rail end); its
* far end is driven from v(topr) by a Norton drive (a VCCS of @GN@ S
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
* Each device sits in a frame whose 0 V is its own source: device i's
* source (and the rail end's gate and body) at 0 V behind ammeters, its
* gate and body at -v(x{i-1}) (VCVS and ammeter), its drain Norton-driven
* to v(xi) - v(x{i-1}).  The middle nodes x1.. carry only CCCSs: the
* current out of device i+1's source = what device i gives out at its
* source, gate and body.  The same equations as the devices wired in
* series, each current read at 0 V.  Wired on the middle node (up to
* 2026-12-18), the card's 1 mohm source/drain resistances (1000 S) made
* Newton sum that node's current from terms of 1000 S x v, each rounded
* to 2.2e-16 of itself (2e-15 A at 20 mV, against 1.2e-14 A through
* 2 x nmos_rvt at -55 C): the node wandered by that over its conductance
* (up to mV), met reltol only by chance (OTIS-103 at 0.63 V 25 C, -55 to
* 0 C), and at tt broke Kirchhoff's law by up to 4.3e-3 of the current.
.include "@CARD@"
* Tolerances and iteration limits: a floating stack node converges
* slowly (with reltol 1e-6, abstol 1e-18 or 100 iterations a point, the
* 3-stack of 1 fin did not converge at all); these are the values the
* stack decks have had from the start.  (So wired in frames, reltol 1e-7,
* abstol 1e-20 converge too, and move the tt sweeps by at most 1.4e-4.)
.option temp=@TEMP@ reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000 itl2=1000
vtop topr 0 0
@DEVICES@
* A starting guess for the middle nodes (@GUESS@ V a device up from the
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
* the top device's drain in the rail end's frame (checked against v(topr))
let top = @TOP@
wrdata out.txt v(topr) i(vms) top @VECTORS@
quit
.endc
.end
