* OTIS device sweep, source frame: @MODEL@ nfin=@NFIN@ l=@L@
* Gate at @VG@ V, body at @VB@ V (rail frame).  Drain voltage vvd and source
* voltage vvs are swept over 0..@VDD@ V in @NSTEP@ steps of @STEP@ V.  The source
* terminal sits at 0 V and the other terminals are referred to it by unity
* VCVS, so that the source current is read at 0 V, at full resolution.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9
vvd dn 0 0
vvs sn 0 0
vgr gr 0 @VG@
vbr br 0 @VB@
vms s 0 0
ed d 0 dn sn 1
eg g 0 gr sn 1
eb b 0 br sn 1
N1 d g s b @MODEL@ l=@L@ nfin=@NFIN@
.control
pre_set num_threads=1
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set numdgt=12
* one DC sweep of the drain voltage for each source voltage (a single
* nested sweep can stall where it jumps back to the start of a row)
let k = 0
while k <= @NSTEP@
  let vsv = k * @STEP@
  alter vvs dc = $&vsv
  dc vvd 0 @VDDSTOP@ @STEP@
  wrdata out.txt v(sn) v(dn) i(vms) i(eg)
  set appendwrite
  let k = k + 1
end
quit
.endc
.end
