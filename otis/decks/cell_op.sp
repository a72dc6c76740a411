* OTIS direct reference: @CELL@ at state (@STATE@), .op of the full netlist
* The subckt below is the kit's text (transistors renamed with an N prefix
* for the OSDI model, w= dropped).  Storage nodes are first held at their
* intended rails through switches (ron 1 kohm), which the sweep of vfc
* then opens (roff 1e18 ohm); each DC point starts from the previous one,
* so the cell stays in the intended state.
* Sources.  VSS and the inputs held low are 0 V sources (ammeters at
* 0 V).  VDD and the inputs held high are Norton drives: a current source
* of V/@RN@ A into a @RN@ ohm shunt, which leaves Newton no branch current
* to resolve on a node that carries the devices' source and drain terms
* (a V source there can stall Newton in a two-cycle of one rounding step).
* The leakage power is read at the 0 V side: VDD x (current into VSS +
* currents into the inputs held low), which equals the power delivered
* by VDD and the inputs held high.  Each high source's own current is
* read from its shunt's drop (V - v(node)) / @RN@ (S2.8 parts); the drop
* (a fraction of a microvolt) is left in place.
.include "@CARD@"
.option temp=@TEMP@ reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000 itl2=1000
@SUBCKT@
X1 @PINS@ @CELL@
ivdd 0 VDD dc @INORTON@
rvdd VDD 0 @RN@
vvss VSS 0 0
@INPUTS@
vfc fc 0 1
.model otis_hold sw vt=0.5 vh=0.1 ron=1e3 roff=1e18
@HOLDS@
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
echo OTIS-SWEEP state @STATE@: held, then released
dc vfc 1 0 -1
let npt = length(v(fc))
if npt < 2
  let nok = npt - 1
  if nok < 0
    let nok = 0
  end
  echo OTIS-NOCONV state @STATE@ at vfc point $&nok (0 held and 1 released)
  quit 1
end
let idd = (@VDD@ - v(VDD)) / @RN@
@LETS@
wrdata out.txt @VECTORS@
quit
.endc
.end
