* Reference deck (tests/cases/corners/reference.tcl), operating point:
* leakage of @CELL@ in state (@STATE@) at card @CARD@, VDD @VDD@ V,
* temperature @TEMP@ C, the deck's 0 V at @GROUND@.  It is written for
* CI's independent reference and shares no text or code with the
* product's decks (otis/decks/*.sp): only the kit's netlist, card and
* OSDI model are common to both.
* The same flat circuit as ref_tran.sp, with DC sources at the state's
* final input levels, every voltage less that of @GROUND@, and every node
* that no source drives started (.nodeset) from where the transient
* ended.  reference.tcl runs it twice: with 0 V at VSS it reads the
* current taken at VSS and at the inputs held low, with 0 V at VDD the
* current delivered by VDD and by the inputs held high; each at a source
* whose terminal is at 0 V.  The operating point is Newton alone from the
* .nodeset (optran 1 0 0: no gmin or source stepping, no pseudo-transient,
* each of which starts afresh and may leave the stored state); a run that
* does not converge is tried again by reference.tcl at a looser reltol.
* The source currents and the node voltages are written to @OUT@.
.include "@CARD@"
* rshunt 1e15 ohm from every node to node 0: with a card whose gate
* tunnelling is switched off, a node between off devices has nothing
* else that Newton can use (the matrix is singular: DFFHQNx1_R at ss,
* 2026-12-18); it passes 0.77 fA at most, through no source that is read.
.option temp=@TEMP@ reltol=@RELTOL@ abstol=@ABSTOL@ vntol=@VNTOL@ itl1=200 rshunt=1e15
@NETLIST@
@SOURCES@
.nodeset @NODESET@
.control
pre_set num_threads=1
pre_osdi @OSDI@
optran 1 0 0 0 1n 0
set wr_singlescale
set wr_vecnames
set numdgt=15
op
wrdata @OUT@ @VECTORS@
quit
.endc
.end
