* OTIS gate sweep: @MODEL@ l=@L@ nfin=1, |Vds| @VDS@ V, gate from 0 to @VGSPAN@ V (off and beyond)
* The independent check of the subthreshold slope (S4.9): one device of
* one fin in a conventional frame, source and body at 0 V, the drain at
* @VD@ V, the gate swept by .dc from 0 V (the off rail) to @VGSPAN@ V
* (further off) in @NSTEP@ steps of @VGSTEP@ V.  The source sits behind a
* 0 V ammeter (vms), where the channel current is read: a current is
* never read at a terminal held away from 0 V.  The drain is held by a
* Norton drive (a VCCS of @GN@ S into a @RN@ ohm shunt), which has no
* branch current for Newton to resolve: with the drain on a voltage
* source, the nmos_slvt sweep did not converge at Vg = -0.061 V (with
* these tolerances); the reader checks v(d) at every point.  A sweep
* that stops short (a point that did not converge within the iteration
* limits) ends ngspice with status 1 and a line OTIS-NOCONV naming that
* point: the sweep's vectors hold the points that converged (ngspice 45;
* none when the first point fails), so the point that did not is point
* npt, counted from 0.  (ngspice's echo ends a line at a semicolon and
* drops commas: the line has neither.)
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=100 itl2=100
vms s 0 0
vdr dr 0 @VD@
gd 0 d dr 0 @GN@
rd d 0 @RN@
vb b 0 0
vg g 0 0
N1 d g s b @MODEL@ l=@L@ nfin=1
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
echo OTIS-SWEEP of the gate from 0 to @VGSPAN@ V at Vd = @VD@ V
dc vg 0 @VGSTOP@ @VGSTEP@
let npt = length(v(g))
if npt < @NPOINTS@
  let vgv = npt * @VGSTEP@
  echo OTIS-NOCONV Vg = $&vgv V at Vd = @VD@ V (the point that did not converge)
  quit 1
end
wrdata out.txt v(g) v(d) i(vms)
quit
.endc
.end
