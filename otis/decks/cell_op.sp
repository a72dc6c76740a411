* OTIS direct reference: @CELL@ at state (@STATE@), .op of the full netlist, read at @GROUND@
* The subckt below is the kit's text (transistors renamed with an N prefix
* for the OSDI model, w= dropped).  Storage nodes are first held at their
* intended rails through switches (ron 1 kohm), which the sweep of vfc
* then opens (roff 1e18 ohm); each DC point starts from the previous one,
* so the cell stays in the intended state.
* Sources.  The deck's 0 V (node 0) is the @GROUND@ rail.  @GROUND@ and
* the inputs held at it are 0 V sources, and every current OTIS uses is
* read there: a current read through a terminal at +0.7 V is quantised
* in steps of about 0.1 pA with this card (docs/measuring.md, "How
* leakage is measured").  @OTHER@ and the inputs held at it have Norton drives: a
* current source of @VDD@/@RN@ A into a @RN@ ohm shunt, whose drop is a
* fraction of a microvolt; no current is read there.  (A V source there
* gives Newton a branch current it can resolve only to a rounding step:
* with the ground at VSS and V sources on VDD and the inputs held high,
* the held point did not converge in 3 of the 192 states of the kit's 24
* flip-flops, with the ground at VDD and V sources at -0.7 V in 13; with
* Norton drives every state converged.  And a Norton drive's own current,
* 0.7 mA, dwarfs the leakage: the current read from its shunt was off by
* up to 2.1 nW, so none is read there.  2026-12-17.)
* otis::verify runs each state twice: with the ground at VDD, for the
* power delivered by VDD and by the inputs held high, each read at its
* source (S2.8); and with the ground at VSS, for the same total read at
* the low side.  Only potential differences enter the devices.
.include "@CARD@"
* rshunt: 1e15 ohm from every node to the deck's 0 V.  With the card's
* gate tunnelling switched off (a card copy, S4.9) the middle node of an
* off pmos stack has no conductance that Newton can use, and the held
* point of some states did not converge at all (DFFHQNx1_R, !CLK !D !QN:
* gmin and source stepping failed, 2026-12-17).  A shunt passes 0.7 fA at
* most (a node a rail away from the deck's 0 V), and its current does not
* flow through any source that is read.  Every direct run has it, with
* the card as it is too, so a difference of two runs holds none of it.
* klu: the KLU linear solver in place of ngspice's default, Sparse 1.3
* (otis::verify checks that the log says "Using KLU").  With Sparse the
* solution of the clock gates' fill nodes (net0162 of ICGx5p33DC_L, a
* node tied to VDD by a 6-fin pmos that is on) moved in steps of 7.45e-9
* V (2^-27) from one sweep point to the next, and the current read at
* VDD with it by 18 to 38 pA in 10040 pA (the released point repeated
* three times: 10022, 10016, 10054 pA), enough to miss S4.9's split on
* that state; with KLU the three read 10040.3 to 10040.5 pA, as at reltol
* 1e-6 with Sparse (10040.4 pA).  Tried and not kept: a shunt of 1e14 ohm
* (steady there, but one clock gate's node came out at 7e14 V: ICGx4_R,
* CLK !ENA SE GCLK), and Sparse with pivrel 1e-2 or 1e-1 (steady there,
* but DHLx1_SL, CLK !D !Q, read at VSS, then came out 1.8% high, and
* moved by 2% from one released point to the next).  With KLU that state
* read as with Sparse's default, within 1e-6.  On 120 direct decks drawn
* from the latches, clock gates and flip-flops every one converged with
* KLU as with Sparse, and the reading moved by at most 0.038%
* (DFFHQNx1_R, !CLK !D QN, whose three released points spread by 0.05%
* under every setting tried).  2026-12-17.
* reltol: 1e-4; a deck that does not converge with it is run again at
* 1e-3, ngspice's default (otis::verify's direct_runs; the title then says
* so).  The four DC clock gates of the R flavour (ICGx4DC ... ICGx8DC and
* ICGx2p67DC) in the state !CLK !ENA !SE !GCLK did not converge at 1e-4
* with gmin or source stepping, with the nodes of their eight off nmos
* stacks set near VDD/2, or with itl1 = 10000 (2026-12-17); at 1e-3 they
* did.  On 40 other states of latches and clock gates that converge both
* ways the two reads differed by at most 2.7e-4 of the total.
.option temp=@TEMP@ reltol=1e-4 abstol=1e-15 vntol=1e-9 itl1=1000 itl2=1000 rshunt=1e15 klu
@SUBCKT@
X1 @PINS@ @CELL@
@SOURCES@
vfc fc 0 1
.model otis_hold sw vt=0.5 vh=0.1 ron=1e3 roff=1e18
@HOLDS@
* The deck run in place of this one where it does not converge (reltol
* 1e-3, otis::verify's direct_runs) also starts Newton at the held point
* from each held node, output and Norton-driven pin at its intended
* rail: the line below, there without its "* OTIS retry: ".  At ff (0 C)
* two states of DFFASRHQNx1_R (CLK, RESETN high, SETN low, QN low, D
* either way) read at VDD converged neither at 1e-4 nor at 1e-3 without
* it (gmin and source stepping failed); at 1e-3 with it they did
* (2026-12-18).  A deck that converges at 1e-4 never runs it.
* OTIS retry: @NODESET@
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
echo OTIS-SWEEP state @STATE@: held then released
dc vfc 1 0 -1
let npt = length(v(fc))
* the sweep's vectors hold the points that converged (ngspice 45; none
* when the first point fails): the point that did not is point npt
if npt < 2
  let vfv = 1 - npt
  echo OTIS-NOCONV state @STATE@ at vfc = $&vfv V (point $&npt of the sweep: 0 held and 1 released) where it did not converge
  quit 1
end
wrdata out.txt @VECTORS@
quit
.endc
.end
