* OTIS device sweep: @MODEL@ l=@L@, nfin @NFINS@, gate at 0 V and at @VDD@ V
* Each device below sits in a circuit of its own (a frame): the terminal
* whose current is read (the source in a source frame, the drain in a
* drain frame) is held at 0 V by an ammeter, and the other terminals are
* referred to it: the gate by a unity VCVS (its current is read there),
* the other channel terminal and the body by a Norton drive (a VCCS of
* @GN@ S into a @RN@ ohm shunt), which has no branch current for Newton
* to resolve.  The rail-frame source voltage v(sn) steps over 0..@VDD@ V
* in @NSTEP@ steps of @STEP@ V; for each, one DC sweep of the drain
* voltage v(dn) over the same grid.  A sweep that stops short (a point
* that did not converge within the iteration limits) ends ngspice with
* status 1 and a line OTIS-NOCONV naming that point: the sweep's vectors
* hold the points that converged (ngspice 45), so the point that did not
* is point npt, counted from 0; when the first point fails, the sweep
* leaves no vectors of its own (v(dn) is then the last sweep's, or none)
* and npt is 0.  The line OTIS-SWEEP before each sweep names the row a
* failure fell in.  The source is set by `alter vvs dc = vsv`, the
* vector itself: `$&vsv` (up to 2026-12-18) wrote it with six significant
* digits, and where VDD / @NSTEP@ is not a short decimal (VDD 0.5, 0.55,
* 0.85, 0.9 V) the check of v(sn) below found it about 1e-8 V off and
* named as not converged a point whose sweep had converged.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=100 itl2=100
vvd dn 0 0
vvs sn 0 0
vbr br 0 @VB@
@CIRCUITS@
.control
pre_set num_threads=1
pre_osdi @OSDI@
* operating point by Newton, gmin and source stepping, each bounded by
* count; the pseudo-transient operating point is switched off (step 0)
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=12
let k = 0
while k <= @NSTEP@
  let vsv = k * @STEP@
  alter vvs dc = vsv
  let npt = 0
  echo OTIS-SWEEP at Vs = $&vsv V with Vd from 0 to @VDD@ V
  dc vvd 0 @VDDSTOP@ @STEP@
  let npt = length(v(dn))
  let vs0 = v(sn)[0]
  if abs(vs0 - vsv) > 1e-9
    let npt = 0
  end
  if npt < @NPOINTS@
    let vdv = npt * @STEP@
    echo OTIS-NOCONV Vs = $&vsv V and Vd = $&vdv V (the point that did not converge)
    quit 1
  end
  wrdata out.txt v(sn) v(dn) @VECTORS@
  set appendwrite
  let k = k + 1
end
quit
.endc
.end
