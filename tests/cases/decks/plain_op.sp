* OTIS test deck (kinds.test): plain-source .op of single devices
* Each circuit below holds one device at one grid point of a device
* table, with every terminal driven by an ordinary voltage source and the
* terminal whose current is compared held at 0 V (no VCVS, no Norton
* drive), for comparison with the tables that learn's frames gave.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=100 itl2=100
@CIRCUITS@
.control
pre_set num_threads=1
pre_osdi @OSDI@
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print @VECTORS@ > out.txt
quit
.endc
.end
