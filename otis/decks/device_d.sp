* OTIS device sweep, drain frame: @MODEL@ nfin=@NFIN@ l=@L@
* Gate at @VG@ V, body at @VB@ V (rail frame).  Drain voltage vvd and source
* voltage vvs are swept over 0..@VDD@ V in steps of @STEP@ V.  The drain
* terminal sits at 0 V and the other terminals are referred to it by unity
* VCVS, so that the drain current is read at 0 V, at full resolution.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9
vvd dn 0 0
vvs sn 0 0
vgr gr 0 @VG@
vbr br 0 @VB@
vmd d 0 0
es s 0 sn dn 1
eg g 0 gr dn 1
eb b 0 br dn 1
N1 d g s b @MODEL@ l=@L@ nfin=@NFIN@
.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vvd 0 @VDDSTOP@ @STEP@ vvs 0 @VDDSTOP@ @STEP@
wrdata out.txt v(sn) v(dn) i(vmd) i(eg)
quit
.endc
.end
