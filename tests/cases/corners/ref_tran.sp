* Reference deck (tests/cases/corners/reference.tcl), transient part:
* writes the state (@STATE@) into @CELL@ at card @CARD@, VDD @VDD@ V,
* temperature @TEMP@ C.  It is written for CI's independent reference
* and shares no text or code with the product's decks (otis/decks/*.sp):
* only the kit's netlist, card and OSDI model are common to both.
* The cell's transistors are placed flat at the top level, with the
* kit's node names, each as N<name> (the OSDI BSIM-CMG device), w= dropped.
* Node 0 is the ground; VSS sits on it through a 0 V source, VDD on a
* @VDD@ V source; every input is a PWL source that walks the sequence
* that stores the wanted bit and ends at the state's input levels, held
* to the end (@TSTOP@ s) so that the nodes between off devices come near
* their DC values; the output is left open.  vbrk drives only rbrk: its
* PWL corners are breakpoints, every @TSTEP@ s through each step of the
* sequence, so that no time step is longer than that while an edge goes
* through the cell; in the hold the steps grow up to @TMAX@ s.  chgtol
* 1e-18 C: the default, 1e-14 C, is above the charges of these devices,
* and would leave the step control loose.  The node voltages at the end
* are written to @OUT@, to be given as .nodeset to ref_op.sp.
.include "@CARD@"
* rshunt 1e15 ohm from every node to node 0: with a card whose gate
* tunnelling is switched off, a node between off devices has nothing
* else that Newton can use (the matrix is singular: DFFHQNx1_R at ss,
* 2026-12-18); it passes 0.77 fA at most, through no source that is read.
.option temp=@TEMP@ chgtol=1e-18 itl1=200 itl4=50 rshunt=1e15
@NETLIST@
vvdd VDD 0 @VDD@
vvss VSS 0 0
@SOURCES@
@BREAKS@
.control
pre_set num_threads=1
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set numdgt=10
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @OUT@ @VECTORS@
quit
.endc
.end
