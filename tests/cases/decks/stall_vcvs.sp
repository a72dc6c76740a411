* OTIS test deck (learn.test): the drain-frame device deck as it was up to
* commit cc838af, the source driven by a unity VCVS (es), bounded now.
* nmos_slvt nfin=2, gate and body at 0 V.  Where Newton cannot settle the
* VCVS's branch current (a terminal at V volts carries terms of about
* 1000 S x V inside the device, the card's source and drain resistances
* being clamped to 1 mohm, so that current resolves only to a rounding
* step, far above reltol x |I| + abstol), gmin and source stepping fail
* too.  Unbounded, ngspice 45 then ran its pseudo-transient operating
* point: it got past some such points that way, and at Vs = 0.1375 V and
* Vd = 0 it had not ended after 30 s when stopped (issue 5 reports over
* ten minutes).  Bounded as here (the pseudo-
* transient operating point switched off), the first such point, at
* Vs = 0 and Vd = 0.6625 V (ngspice 45, 7nm_TT.pm, 25 C: the sweep's
* vectors held the 53 points up to 0.65 V), ends the run at once.  The
* line OTIS-NOCONV names the point that did not converge, point npt, as
* the device template does now (up to 2026-12-17 both named point
* npt - 1, the last that converged).
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=100 itl2=100
vvd dn 0 0
vvs sn 0 0
vgr gr 0 0
vbr br 0 0
vmd d 0 0
es s 0 sn dn 1
eg g 0 gr dn 1
eb b 0 br dn 1
N1 d g s b nmos_slvt l=20n nfin=2
.control
pre_set num_threads=1
pre_osdi @OSDI@
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=12
let k = 0
while k <= 56
  let vsv = k * 0.0125
  alter vvs dc = $&vsv
  let npt = 0
  echo OTIS-SWEEP at Vs = $&vsv V with Vd from 0 to 0.7 V
  dc vvd 0 0.70625 0.0125
  let npt = length(v(dn))
  let vs0 = v(sn)[0]
  if abs(vs0 - vsv) > 1e-9
    let npt = 0
  end
  if npt < 57
    let vdv = npt * 0.0125
    echo OTIS-NOCONV Vs = $&vsv V and Vd = $&vdv V (the point that did not converge)
    quit 1
  end
  wrdata out.txt v(sn) v(dn) i(vmd) i(eg)
  set appendwrite
  let k = k + 1
end
quit
.endc
.end
