* OTIS direct reference: @CELL@ at state (@STATE@), .op of the full netlist
* The subckt below is the kit's text (transistors renamed with an N prefix
* for the OSDI model, w= dropped).  Storage nodes are first held at their
* intended rails through switches (ron 1 kohm), which the sweep of vfc
* then opens (roff 1e18 ohm); each DC point starts from the previous one,
* so the cell stays in the intended state.  The leakage power is read at
* the 0 V side: VDD x (current into VSS + currents into the inputs held
* low), which equals the power delivered by VDD and the inputs held high.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000 itl2=1000
@SUBCKT@
X1 @PINS@ @CELL@
vvdd VDD 0 @VDD@
vvss VSS 0 0
@INPUTS@
vfc fc 0 1
.model otis_hold sw vt=0.5 vh=0.1 ron=1e3 roff=1e18
@HOLDS@
.control
pre_set num_threads=1
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vfc 1 0 -1
wrdata out.txt @VECTORS@
quit
.endc
.end
