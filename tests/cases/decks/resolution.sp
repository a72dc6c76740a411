* OTIS read-out resolution: one 3-fin nmos_rvt, off, its drain swept over
* 0.6999..0.7001 V in 10 uV steps.  The drain current is read at the drain
* (+0.7 V) and the source current at the source (0 V).
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-9 abstol=1e-18 vntol=1e-12
vd d 0 0.7
vg g 0 0
vs s 0 0
vb b 0 0
N1 d g s b nmos_rvt l=20n nfin=3
.control
pre_set num_threads=1
pre_osdi @OSDI@
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vd 0.6999 0.7001 0.00001
wrdata out.txt i(vd) i(vs)
quit
.endc
.end
