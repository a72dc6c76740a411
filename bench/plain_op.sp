* OTIS baseline (bench/baseline.tcl): @TITLE@
* A plain brute force, for comparison with the OTIS session: one .op of
* the kit's subckt per state, with no OTIS surrogate.  Each state is an
* instance of its cell's subckt (the kit's text, transistors renamed with
* an N prefix for the OSDI model, w= dropped: otis::verify::subckt_text),
* with its own VDD source and its own source on each input pin; VSS is
* the deck's 0 V.  A deck holds one state (method i) or several
* (method ii): the instances share no node but 0, so each has the
* solution it would have alone, though Newton iterates them together
* until all have converged.  Storage, output and stack nodes start from .nodeset at
* their logic rails (otis::predict::solve_logic; floating nodes at the
* bench's `float` x VDD).  The power of a state is VDD x (the current
* delivered by its VDD source and by each of its input sources held
* high).  The reader checks every logic node and output at its rail.
* Options: see bench/baseline.tcl (variable options) for what was run
* and why these.  Bounded by count: itl1, itl2, one pass of each
* stepping method, the pseudo-transient operating point switched off.
.include "@CARD@"
.option temp=@TEMP@ @OPTIONS@
@SUBCKTS@
@INSTANCES@
@NODESETS@
.control
pre_set num_threads=1
pre_osdi @OSDI@
optran 1 1 1 0 1n 0
set numdgt=12
op
@PRINTS@
quit
.endc
.end
