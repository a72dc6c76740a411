# How leakage is measured: the decks and why

The leakage power of a state (S2.8) is the power delivered by VDD and by
each input pin held high. With this BSIM-CMG card the source and drain
resistances are clamped to 1 mohm inside the device (the card sets them
to 0), so a source or drain at V volts carries terms of about 1000 S x V.
Two things follow.

- A current read through a terminal at +0.7 V is quantised. Sweeping the
  drain of one 3-fin nmos from 0.6999 V to 0.7001 V in 10 uV steps, the
  drain current read there moved in steps of 0.114 pA, while the source
  current read at 0 V moved at every step (ngspice 45, 7nm_TT.pm,
  2026-12-17; `tests/resolution.test` runs this sweep and checks both).
  OTIS therefore reads every current it uses at a terminal held at 0 V.
- A voltage source (V or E) on such a terminal gives Newton a branch
  current that it can resolve only to one rounding step (7e-15 A at
  50 mV), far above its tolerance: the device deck as it was up to commit
  cc838af, the source driven by a unity VCVS, stopped converging at
  points such as Vs = 0.1375 V, Vd = 0 of nmos_slvt nfin=2, where ngspice
  then ran its pseudo-transient operating point for minutes a point.
  `tests/cases/decks/stall_vcvs.sp` is that deck, bounded:
  `tests/learn.test` case learn-bound-2 shows it end at once naming the
  first point it cannot converge (Vs = 0, Vd = 0.6625 V; the sweep
  reached 0.65 V), as two runs cut at 0.65 V and 0.6625 V confirm.

So the decks are written thus:

- Device sweeps (`decks/device.sp`, `frame_s.sp`, `frame_d.sp`): each
  device sits in a frame whose 0 V is the terminal read (the source in
  the source frame, the drain in the drain frame), behind an ammeter.
  The gate is referred to it by a unity VCVS, whose current is the gate
  current (the gate carries no source or drain terms). The other channel
  terminal and the body are driven by a Norton drive: a VCCS of 1e6 S
  into a 1 uohm shunt, which has no branch current; its drop is under
  1 nV, and the reader checks that each driven terminal sits within 1 uV
  of its grid voltage. One deck holds both frames and both gate values
  of a fin count. `tests/kinds.test` case kinds-plain-1 compares the
  tables with a plain-source `.op` read at 0 V at 70 grid points of slvt
  and 15-fin devices (among them Vs = 0.1375 V, Vd = 0): worst relative
  difference 4.6e-7 where |I| > 1e-15 A (tt, 2026-12-17).
- Stack sweeps (`decks/stack.sp`): the stack's rail end at 0 V behind
  an ammeter, the far end Norton-driven, swept from the supply down to
  0. Each device sits in a frame whose 0 V is its own source (as in the
  device decks): its source at 0 V behind an ammeter, its gate and body
  at minus the middle node below it (a VCVS behind an ammeter), its
  drain Norton-driven to the middle node above less the one below. The
  middle nodes carry only CCCSs that hold Kirchhoff's law: the current
  out of a device's source equals what the device below it gives out at
  its source, gate and body. These are the equations of the devices
  wired in series, with every current read at 0 V. Wired in series (up
  to 2026-12-18), the card's source and drain resistances (clamped to 1
  mohm, 1000 S) made Newton sum a middle node's current from terms of
  1000 S x v, each rounded to about 2.2e-16 of itself (2e-15 A at 20
  mV, against 1.2e-14 A through 2 x nmos_rvt of 1 fin at -55 C): the
  node wandered by that over its conductance and met reltol only by
  chance. Learn stopped with OTIS-103 on some stack deck at 31 of 93
  points (card, VDD, temperature) tried, 7nm_TT.pm at 0.63 V and 25 C
  among them, and at tt the sweeps broke Kirchhoff's law by up to
  4.3e-3 of the stack current (measured by feeding each sweep's nodes to
  single-device runs). In frames none of the 2,232 stack decks of those
  points failed, the law holds within 1.7e-4 over a sweep and 4.5e-6 at
  Vds = VDD, and the tt sweeps moved by at most 1.8e-3 of the current
  (2.2e-4 at Vds = VDD) and 83 uV on a node (2026-12-18, `learn -kinds
  kit` at each point, the working tree over commit 2880991). From a
  cold start the middle nodes do not converge by Newton, gmin or source
  stepping, so each sweep starts at the supply; stacks that shared a
  deck did not converge together, so each stack has a deck of its own;
  and a `.nodeset` guess keeps the 3-stack of one-fin pmos_rvt off a
  false solution (a node at -1.7e20 V with no current), which the
  reader rejects as a failed run.
- The direct reference (`decks/cell_op.sp`): every current is read at a
  0 V source, so each state is run twice. In the first run the deck's
  0 V is the VDD rail: VDD and the inputs held high are 0 V sources, and
  their currents give VDD's part and the inputs' part (S2.8), each read at
  its own source; the power is their sum. In the second run the 0 V is
  the VSS rail, and VSS and the inputs held low give the same total, read
  at the low side. The rail that is not at 0 V, and the pins held at it,
  have Norton drives (a current source into a 1 kohm shunt; the drop is a
  fraction of a microvolt); no current is read there. Only potential
  differences enter the devices. On the 24 flip-flops at tt the two reads
  differ by at most 0.11 pW (R), 0.19 pW (L) and 12.6 pW, 0.06% of the
  state (SL) (`otis::verify` prints it; `tests/gates.test` case
  gates-res). Why so: with the VDD rail driven by a V source at +0.7 V,
  Newton, gmin and source stepping failed at the held point in 3 of the
  192 states, and with the VDD rail at 0 V and V sources at -0.7 V in
  13; with Norton drives all converged. And the current of a Norton drive
  (0.7 mA) dwarfs the leakage: Newton's current check, relative to it,
  let that node stop microvolts off, and a part read from the shunt's
  drop was off by up to 2.1 nW (DFFHQNx2_ASAP7_75t_R, CLK D QN; up to
  commit d3f69bb VDD's part was read that way).

A node pulled up only through an n device (or down only through a p
device) is driven weakly: in DFFHQNx1 with CLK low and D low, node pd1
(between MM5 and MM4) sits at 0.666 V in the direct run, not at 0.7 V.
predict solves such nodes by current balance, like the middle of an off
stack; treating them as rails put the CLK-low states 1% to 1.8% high.

Two things about those balances came out of the scan flops, whose input
is a clocked AOI mux (two chains of two devices each way, D with SE's
inverse and SI with SE), 2026-12-17:

- Nodes joined by a device that is on. In SDFHx1_R, state CLK D !SE !SI
  !QN, the mux nodes net0141 and net0120 float between off devices and
  are joined by the two p devices of SI and SE, both on; ngspice puts
  them 3.5e-8 V apart, at 0.681 V. The device tables are made for
  devices in leakage: between two grid points (12.5 mV apart) they give
  a device that is on microamps at no drain-source voltage at all (2.2
  uA there), and the node-by-node balance did not settle (OTIS-126, 200
  sweeps) in 16 states of the scan flops with the card's gate
  tunnelling switched off. predict now takes unknown nodes joined by a
  device that is on as one node (`otis::predict::Joined`): one voltage,
  the root of the group's net current, with the devices inside the
  group read on the diagonal of their tables (source = drain,
  `otis::table::diag`). predict-joined-2 puts the pair at one voltage
  within 2 mV of ngspice's. No state of the 72 cells built before has
  such a pair: their predicted powers came out the same to the last
  digit (1980 state and card pairs compared).
- Mixing beside the diagonal. A device table is interpolated
  geometrically between two values of one sign (subthreshold current
  grows exponentially with voltage) and linearly otherwise. Near the
  diagonal (drain near the source) the channel current passes through
  0, and what the diagonal holds is the gate and junction currents
  alone, of either sign: a geometric mix there followed their sign and
  size, not the channel current. In SDFHx1_SL, CLK !D !SE !SI QN, the mux
  nodes net0167 and net0118 (8 and 20 mV above VSS in ngspice, with the
  card and without its gate tunnelling alike) came out 5 mV apart
  between the card and the card copy, 15 pW of S4.9's split, a miss in
  16 states of the SL scan flops. A device table is now mixed linearly
  within one grid step h of the diagonal (|Vd - Vs| <= h, 12.5 mV), as
  before from 2h out, and the two results blended in between (weight
  (2h - |Vd - Vs|) / h on the linear one) so that the value stays
  continuous (`otis::table::at` with its device flag; the channel
  current grows as 1 - exp(-Vds/vT), "Leakage Current in Deep-Submicron
  CMOS Circuits", section 2.2, about linearly over the first steps). A
  first version switched from one mix to the other at the cells' edges;
  the stack solve of 3 x nmos_rvt at Vds = 0.575 V then cycled between
  two points 7 uV apart, its two nodes on two grid lines (OTIS-126,
  `tests/kinds.test` kinds-stack-9); `tests/table.test` table-device-3
  checks the continuity. With the blend the S4.9 split of the 99 cells
  passes, the worst S4.1 error of the 99 went from -1.40% to +0.64%, the
  stack gate's worst current from -1.92% to -1.52%, and the worst S4.1
  error of each class and flavour of the 72 cells before stayed as it
  was to the printed digit (examples/built_tt.tcl, its deck cache from
  a run before the change, 2026-12-17).

Every direct deck sets ngspice's `rshunt` to 1e15 ohm (a resistor from
each node to the deck's 0 V). With the card's gate tunnelling switched
off (a card copy, S4.9), the middle node of an off pmos stack has no
conductance that Newton can use, and the held point of one state
(DFFHQNx1_R, !CLK !D !QN) did not converge even by gmin and source
stepping; with the shunts every state converged. A shunt passes at most
0.7 fA and no source that is read carries its current; every direct run,
with the card as it is too, has them. Every direct deck also uses the
KLU linear solver (`.option klu`; ngspice 45's default is Sparse 1.3),
and otis::verify refuses a run whose log does not say so: with Sparse,
the solution of the DC clock gates' fill nodes (nodes tied to a rail
through a 6-fin device that is on) moved in steps of 2^-27 V from one
point to the next, and the current read at VDD with it by up to 38 pA in
10040 pA (ICGx5p33DC_L, CLK ENA !SE GCLK), enough to miss S4.9's split
there; with KLU the same point read within 0.2 pA three times over
(`otis/decks/cell_op.sp` has the measurement and what else was tried,
2026-12-17).

The direct decks run at reltol 1e-4. The R flavour's DC clock gates in
the state !CLK !ENA !SE !GCLK do not converge at 1e-4 (gmin and source
stepping fail at the held point); otis::verify runs such a deck again
at 1e-3, ngspice's default, prints OTIS-152 for it, and the deck's title
says so. So do 7 states of DFFASRHQNx1_R (RESETN or SETN low), with
the card or one of its copies (examples/built_tt.tcl on a clean clone,
2026-12-17). A run that converges with a storage node away from its
rail (OTIS-63) is run again the same way (SDFHx1_R, !CLK !D SE !SI QN,
and SDFLx1_R, CLK !D SE !SI QN, in that run): in the first, with the card's
junction currents switched off, Newton ran out of its 1000 iterations at
the released point, and the gmin stepping that ngspice then falls back
on started the slave's loop afresh and ended in the other stable state;
at 1e-3 it stayed in its own. Raising itl2 to 10000 mended that deck too
(it needed between 1500 and 2000), but made each deck that does not
converge at 1e-4 take about 36 s instead of 4 before its second run. On 40 states that converge both ways the two readings differed
by at most 2.7e-4 of the total (2026-12-17). Since 2026-12-18 the deck
run again also starts Newton at the held point from the intended rails
(a `.nodeset` of each held node, the output, the Norton-driven rail and
the inputs at it; the first deck carries that line as a comment, "*
OTIS retry: ..."): at ff (7nm_FF.pm, 0.77 V, 0 C) two states of
DFFASRHQNx1_R (CLK and RESETN high, SETN and QN low, D either way) with
the junction/GIDL card copy, read at VDD, converged neither at 1e-4 nor
at 1e-3 from ngspice's own start (gmin and source stepping failed), and
at 1e-3 from the rails they did (`tests/decks.test` decks-retry-5). A
deck that converges at 1e-4 never runs the retry, so its reading is as
before. A "singular matrix" warning that
gmin or source stepping of the same point then recovers (ngspice prints
"... stepping completed") is not a failure. One that nothing recovers is
a failure, and so is one followed only by another point's recovery:
with ngspice's output line-buffered, a warning is forgiven only by the
completion of a stepping that starts after it, with nothing between but
that point's own lines (`tests/decks.test`, decks-log-*; real runs of
`tests/cases/decks/singular_*.sp`, ngspice 45, 2026-12-17). Read in the
logs of those decks and of the pipeline's runs: ngspice writes nothing
for a point that converges, one warning a Newton try for one that does
not, then "Starting ... stepping" and "completed" or "failed"; nothing
marks where one point ends. So the log cannot show a point whose second
Newton try converged after its first warned; if the next point to warn
warns once, the two read as one point's.

The direct reference takes the subckt text from the kit file by its own
reader, not through the parser that feeds predict. Each run holds the
storage nodes at their intended rails through switches, then opens them
in a DC sweep, and checks that each node stayed at its rail; a run in
which one did not is an error, never a value.

