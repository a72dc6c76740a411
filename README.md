# OTIS: Off-state Table Inference Surrogate

OTIS is a Tcl package, `package require otis`, that writes
state-dependent leakage Liberty for the ASAP7 sequential cells from a few
ngspice device sweeps, instead of one transistor-level run per cell
state. For each state of a cell, it finds the storage-node values, solves
the middle nodes of off stacks, and sums the tabulated terminal currents.
It then writes a Liberty file that OpenSTA and Yosys read, and checks that
file against direct ngspice runs of the full cell netlist and against the
kit's shipped tables.

The specification (items S1 to S7) lies in the project's shared folder;
`UNMET.md` lists every figure not yet met and every item not built.

## Set-up

The kit is used where it lies, in `$PDK_ROOT/asap7` (netlists, the
BSIM-CMG cards and `bsimcmg.osdi`); OTIS looks for it nowhere else. The shipped NLDM Liberty under
`$FLOW_HOME/platforms/asap7/lib/NLDM` supplies the header and the
comparison values. Both variables must be set; OTIS has no default path
for either and stops with an error naming the one that is missing. The
tools needed are ngspice 45, `sta` (OpenSTA), `yosys`, tclsh 8.6 with
tcllib, and `setsid` (util-linux), which gives each ngspice run a process
group of its own.

The specification's S1 session, as it stands there, is
`examples/otis_tt.tcl` (`tests/spec.test` compares both with the
specification, line by line):

    package require otis
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_SL ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R ASYNC_DFFHx1_ASAP7_75t_R}
    otis::learn -stacks {1 2 3}
    otis::predict -states all
    otis::explain DFFHQNx1_ASAP7_75t_R {CLK&!D&QN}
    otis::write_lib otis_tt.lib
    otis::verify -unseen 40

Run it from the repository root; it writes `otis_tt.lib`:

    TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl

`otis::cells` confirms three of the eight names (DFFHQNx1_R, DFFHQNx3_R,
DFFLQNx1_L) and reports each of the other five with one line: four are
kit cells of classes not built yet, and ASYNC_DFFHx1 is not in the kit
(the nearest kit cell, DFFASRHQNx1_R, is of a class not built yet); all
five are left out, and stand in UNMET.md. Every other command runs as
written (section Cells, S3, has the table).

Characterise every flip-flop of the kit at tt (the 24 cells CI builds)
and verify them; this writes `otis_flops_tt.lib`:

    TCLLIBPATH=$PWD tclsh examples/flops_tt.tcl

Learn the tables of every device kind of the kit's sequential cells
(33 types in each of R, L and SL; no `otis::cells` needed):

    package require otis
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::learn -stacks {1 2 3} -kinds kit

Run the tests (what `.ci/run` calls):

    tclsh tests/all.tcl

Both use `$OTIS_RUN_DIR` as the run folder, which holds the tables, the
per-worker ngspice folders, and the deck cache `$OTIS_CACHE`. The session
defaults to `./otis_run`; the tests default to `tests/run`. Both are
ignored by git.
`$OTIS_JOBS` sets how many ngspice runs go at once (default: the number
of processors; one thread each).

## Commands

Each command is declared once in the package (`otis::Declare`). That
declaration drives the argument parsing (an unknown option is an error),
`otis::help`, and this list; `tests/kit.test` compares the two. Every
error has the form `OTIS-<n>: ...`, with `-errorcode {OTIS <KIND> <n>}`.

    otis::help ?COMMAND?
    otis::corner NAME -models CARD -vdd V -temp T
    otis::cells LIST
    otis::learn -stacks {1 2 3} ?-kinds cells|kit?
    otis::predict -states all
    otis::explain CELL STATE ?-full?
    otis::write_lib FILE
    otis::verify ?-lib FILE? ?-unseen N? ?-seed S?

`otis::explain CELL STATE` prints why one state of a chosen cell leaks
(section explain, below) and returns the same content as a dict.
`otis::verify` runs CI's fixed list (every state of every chosen cell at
the corner set); `otis::verify -unseen N ?-seed S?` instead draws N of
the (cell, state, corner) points that learn never saw (every state of
every built cell at every built corner: 192 at tt) by a splitmix64
generator written in the package and seeded by S alone (default 1), runs
learn and predict for the drawn cells and a direct `.op` of each drawn
state, prints each point, the worst and the S4.1 verdict, and puts the
session back as it was. Its files go to `unseen/` in the run folder; its
decks come from the deck cache.

## The flow, one file a step (`otis/`)

| file | step |
|---|---|
| `kit.tcl` | the kit on this machine; `otis::corner` (card, VDD, temperature); the card's flags of each leakage mechanism, and card copies with one mechanism switched off |
| `netlist.tcl` | reads a cell's subckt from the kit's plain netlist; the built classes by function (DFFHQN, DFFHQ, DFFLQN, DFFLQ), each confirmed against a cell's pins; `otis::cells` |
| `decks.tcl`, `decks/*.sp` | SPICE deck templates, rendered by `string map`, cached by the sha256 of their text, run by ngspice in batch mode, one folder and one thread per run, each run bounded (below) |
| `learn.tcl` | per model: a fin check (1 to 15 fins), a device sweep (terminal currents d, g, s, b with the gate at either rail, over source and drain voltage), fin scaling, and stack sweeps (2 and 3 off devices in series, over Vds) with the stack gate |
| `learn_slope.tcl`, `decks/gate_sweep.sp` | S4.7: each model's subthreshold slope from its off table; S4.9: the same against an independent gate-voltage sweep |
| `table.tcl` | the look-up tables and their interpolation (pure helpers) |
| `predict.tcl` | storage nodes by three-valued switch-level propagation with branching (a count of branches bounds it: OTIS-121), channel-connected groups, nodes of off stacks and weakly driven nodes solved by current balance (Brent's method in 0..VDD), the sum; work kept for one predict (logic per netlist and state, balances, table values) |
| `explain.tcl` | `otis::explain`: storage nodes (feedback loops), leaking paths, the split by mechanism, the card's flags |
| `liberty.tcl` | `otis::write_lib`: one Liberty file per cell (with `area` from the kit's LEF), merged by `make`; a strict Liberty reader |
| `verify.tcl` | the direct reference (ngspice `.op` of the full cell netlist per state, with the card or a card copy, with ammeters on chosen terminals) and the gates S4.1, S2.8, S4.2, S4.9 |
| `verify_unseen.tcl` | `otis::verify -unseen N ?-seed S?` (S2.7): the points, the seeded draw, the flow for the drawn cells, S4.1 |
| `verify_function.tcl`, `decks/transient.sp` | S4.4: a transient run of the cell netlist against the Liberty's function |
| `stats.tcl` | worst, median, histogram |
| `bench/side_by_side.tcl` | not a step: a benchmark of the session against direct runs (below, Figures) |

### How leakage is measured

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
  `tests/learn.test` case learn-bound-2 shows it end at once with the
  first point it cannot converge (Vs = 0, Vd = 0.65 V).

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
- Stack sweeps (`decks/stack.sp`): the stack's rail end
  at 0 V behind an ammeter, the far end Norton-driven, swept from the
  supply down to 0. From a cold start the floating stack nodes do not
  converge by Newton, gmin or source stepping (the earlier sweep upwards
  from 0 reached its first point only through the pseudo-transient
  operating point); stacks that shared a deck did not converge together,
  so each stack has a deck of its own; and a `.nodeset` guess keeps the
  3-stack of one-fin pmos_rvt off a false solution (a node at -1.7e20 V
  with no current), which the reader now rejects as a failed run.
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

Every direct deck sets ngspice's `rshunt` to 1e15 ohm (a resistor from
each node to the deck's 0 V). With the card's gate tunnelling switched
off (a card copy, S4.9), the middle node of an off pmos stack has no
conductance that Newton can use, and the held point of one state
(DFFHQNx1_R, !CLK !D !QN) did not converge even by gmin and source
stepping; with the shunts every state converged. A shunt passes at most
0.7 fA and no source that is read carries its current; every direct run,
with the card as it is too, has them. A "singular matrix" warning that
gmin or source stepping then recovers (ngspice prints "... stepping
completed") is not a failure; one that nothing recovers is.

The direct reference takes the subckt text from the kit file by its own
reader, not through the parser that feeds predict. Each run holds the
storage nodes at their intended rails through switches, then opens them
in a DC sweep, and checks that each node stayed at its rail; a run in
which one did not is an error, never a value.

### What bounds a run (S2.9)

- By count, in every template: Newton iterations (`itl1`, `itl2`: 100
  in the device decks, 1000 in the stack and cell decks, whose floating
  nodes converge slowly), one pass of dynamic gmin and of source stepping,
  and the pseudo-transient operating point switched off (`optran 1 1 1 0
  1n 0`: a step of 0). A point that cannot converge ends the sweep at
  once. Each sweep announces itself (`OTIS-SWEEP ...`); one that stops
  short prints `OTIS-NOCONV` with the point and quits with status 1.
  `otis::decks::run` then raises OTIS-103 naming the deck (its first
  line), the point and the folder holding the deck and its log; nothing
  is cached and no value is kept. `tests/cases/decks/noconv.sp` (no DC
  solution past 0.55 V) must give that error, at vin = 0.6 V
  (learn-bound-1).
- Behind that, a watchdog: each ngspice runs in a process group of its
  own (`setsid`), and a run still going after `::otis::decks::watchdog_s`
  seconds of wall time (600 by default; the runs here take seconds) is
  killed with its whole group and raises OTIS-103. The watchdog decides
  no value; it only turns a hung process into an error. A stand-in
  ngspice that sleeps, one whose child sleeps, one killed by SIGKILL,
  one exiting 3, and one writing nothing each end in OTIS-103
  (learn-bound-3 to 7).
- The transient deck of S4.4 (`decks/transient.sp`): `itl1` 100 for its
  operating point and `itl4` 10 a time point, with `chgtol` 1e-18 C and a
  2 ps maximum step. ngspice's default `chgtol` (1e-14 C) is larger than
  every charge in these cells, so its step control never shortened a
  step; with it and a 5 ps maximum step 18 of the 24 flip-flops stopped
  with "Timestep too small" (measured, 2026-12-17; the template's
  comments give the counts for each setting tried). A run that stops
  still is OTIS-76, never a verdict (`tests/function.test` case 4.6
  plants the old settings).
- The tests run sta and yosys under coreutils `timeout` (TERM after
  600 s, KILL 10 s later: `tool_limit` and `tool_kill` in
  `tests/s43.test`); a run ended so, killed by a signal, or exiting
  non-zero fails the check (stand-ins in s43-t.1 to t.9).

### Fin count (S2.3)

Per model, learn runs a fin check: devices of 1 to 15 fins, both gate
values and both frames, on every 4th point of the table grid (15 x 15
points). Each terminal current I(n) is compared with n x I(1 fin):
departure = |I(n) - n I(1)| / max(|n I(1)|, n x 1e-15 A). Where the worst
departure is within the stated bound, 1e-4, the table of n fins is n x
the 1-fin table; where it is not (or for a fin count outside 1..15),
learn sweeps that fin count on the table grid (learn-fin-9 forces this
path). Measured worst departure, tt (`otis::learn -kinds kit`,
2026-12-17): nmos_rvt 4.5e-6, nmos_lvt 5.0e-6, nmos_slvt 1.3e-5,
pmos_rvt 3.3e-6, pmos_lvt 3.8e-6, pmos_slvt 4.7e-6: every model is
scaled.

### The stack gate

learn solves each swept stack from the device tables, as predict solves
the middle nodes of an off stack, and compares its current at Vds = VDD
with the sweep. Bound: 3% on every 2- and 3-deep stack of each model, 1
and 15 fins (`otis::learn::stack_bound`). Measured, tt
(`otis::learn -kinds kit`, 2026-12-17): all 24 within -0.45% to
-1.92% (the worst, 3 x pmos_slvt of 15 fins). `tests/kinds.test` asserts
the bound and plants a stack 1% past it on each side, alone among the
real ones, which must fail.

## explain: why a flip-flop leaks differently in each state (S2.5)

`otis::explain CELL STATE` solves the state as predict does and prints,
on one screen:

- the pin values; the storage nodes: the nodes of each feedback loop (a
  strongly connected set of "node A drives the gate of a device whose
  channel reaches node B", through the middle nodes of stacks), the loop
  nearer the data pin first, so master then slave; the nodes solved by
  current balance (floating between off devices, or driven weakly) with
  their voltages;
- the total, its VDD part and its inputs part (S2.8), and its split
  after "Leakage Current in Deep-Submicron CMOS Circuits", section 2:
  gate tunnelling (section 2.3) is the power with the card less the
  power with a card copy whose igcmod and igbmod are 0; junction/GIDL
  (sections 2.1 and 2.5) the same with gidlmod and the junction current
  densities at 0; subthreshold, with DIBL (section 2.2), is the rest.
  learn sweeps every model with each card copy too (the copies are made
  in the run folder, `cards/`, named by the hash of their text, never
  committed); a mechanism that the card switches off gets no copy and is
  shown off, with no value;
- the card's flags as OTIS reads them from the card: here igcmod 1,
  igbmod 0, gidlmod 1 and iimod 0 in every model, and no junction
  current density set (with the kit's netlists, which give no junction
  areas, BSIM-CMG's diodes then carry nothing: a probe with `jss=1e3`
  moved no current, 2026-12-17);
- each leaking path, largest first: the devices joined through the
  nodes that current balance solves (an off stack is one path; every
  other device a path of its own), each device with its type and fins,
  on or off, its gate node, and its drain-source nodes; the path's power
  (VDD x the current into its terminals on high nodes, as predict counts
  it, so the paths add up to the total), its current, and its split.
  `-full` prints every path.

The S1 session's state, and one other, of DFFHQNx1_ASAP7_75t_R at tt
(`TCLLIBPATH=$PWD tclsh` with corner tt, `otis::cells
DFFHQNx1_ASAP7_75t_R`, learn, predict, then the two explain calls;
commit c727f83, 2026-12-17):

    DFFHQNx1_ASAP7_75t_R at (CLK * !D * QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=1, D=0, QN=1
    master: MH=1, MS=0
    slave:  SH=0, SS=1
    solved by current balance: floating (between off devices) pd1 0.0270 V, pd4 0.6704 V; driven weakly pd3 0.6655 V
    total 147.048 pW: VDD part 146.261, inputs part 0.786 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)      99.278   67.5%  (section 2.2)
      gate tunnelling                6.081    4.1%  (section 2.3)
      junction/GIDL                 41.688   28.4%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (21; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         34.920    49.885   21.529    0.713   12.678  MM24 n3 off(SH=0) QN=1-VSS
         25.092    35.845   25.077    0.014    0.000  MM21 p2 off(CLK=1) clkn=0-VDD
         23.280    33.257   14.353    0.475    8.452  MM23 n2 off(clkn=0) clkb=1-VSS
         21.137    30.196    7.680    0.719   12.738  MM5 n3 off(D=0) pd1=0.027V-VSS; MM4 n3 off(clkn=0) MH=1-pd1=0.027V
         12.546    17.923   12.539    0.007    0.000  MM7 p1 off(MH=1) MS=0-VDD
         11.640    16.628    7.176    0.238    4.226  MM14 n1 off(SH=0) SS=1-VSS
         10.823    15.462    7.034    0.194    3.595  MM9 n1 on(clkb=1) MH=1-pd3=0.665V; MM8 n1 off(MS=0) pd3=0.665V-VSS
          3.899     5.569    3.890    0.009    0.000  MM19 p1 off(SS=1) pd4=0.670V-VDD; MM18 p1 off(clkb=1) SH=0-pd4=0.670V
          0.772     1.103    0.000    0.772    0.000  MM20 n2 on(CLK=1) clkn=0-VSS
          0.486     0.694    0.000    0.486    0.000  MM25 p3 on(SH=0) QN=1-VDD
          0.486     0.694    0.000    0.486    0.000  MM3 p3 on(D=0) pu1=1-VDD
          0.386     0.551    0.000    0.386    0.000  MM16 n1 on(SS=1) pd5=0-VSS
          0.386     0.551    0.000    0.386    0.000  MM12 n1 on(clkb=1) MS=0-SH=0
          0.386     0.551    0.000    0.386    0.000  MM6 n1 on(MH=1) MS=0-VSS
          0.810 pW in the other 7 paths

    DFFHQNx1_ASAP7_75t_R at (!CLK * D * !QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, D=1, QN=0
    master: MH=0, MS=1
    slave:  SH=1, SS=0
    solved by current balance: floating (between off devices) pd2 0.6704 V; driven weakly pd5 0.6655 V, pu1 0.0295 V
    total 175.950 pW: VDD part 174.772, inputs part 1.178 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     143.944   81.8%  (section 2.2)
      gate tunnelling                7.282    4.1%  (section 2.3)
      junction/GIDL                 24.724   14.1%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (21; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         37.638    53.768   37.616    0.022    0.000  MM25 p3 off(SH=1) QN=0-VDD
         36.279    51.827   36.259    0.020    0.000  MM1 p3 on(clkb=0) MH=0-pu1=0.030V; MM3 p3 off(D=1) pu1=0.030V-VDD
         25.092    35.845   25.077    0.014    0.000  MM22 p2 off(clkn=1) clkb=0-VDD
         23.280    33.257   14.353    0.475    8.452  MM20 n2 off(CLK=0) clkn=1-VSS
         12.546    17.923   12.539    0.007    0.000  MM15 p1 off(SH=1) SS=0-VDD
         11.640    16.628    7.176    0.238    4.226  MM6 n1 off(MH=0) MS=1-VSS
         10.823    15.462    7.034    0.194    3.595  MM17 n1 on(clkn=1) SH=1-pd5=0.665V; MM16 n1 off(SS=0) pd5=0.665V-VSS
          8.927    12.753    0.000    0.475    8.452  MM12 n1 off(clkb=0) MS=1-SH=1
          3.899     5.569    3.890    0.009    0.000  MM11 p1 off(MS=1) pd2=0.670V-VDD; MM10 p1 off(clkn=1) MH=0-pd2=0.670V
          1.158     1.654    0.000    1.158    0.000  MM24 n3 on(SH=1) QN=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM5 n3 on(D=1) pd1=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM4 n3 on(clkn=1) MH=0-pd1=0
          0.772     1.103    0.000    0.772    0.000  MM23 n2 on(clkn=1) clkb=0-VSS
          0.386     0.551    0.000    0.386    0.000  MM14 n1 on(SH=1) SS=0-VSS
          1.196 pW in the other 7 paths

Reading the two outputs side by side:

- The second state leaks 29 pW more (176.0 against 147.0 pW), though the
  two share most paths: the clock buffer leaks 25.1 + 23.3 pW in both
  (MM21 and MM23 off with CLK high, MM22 and MM20 with CLK low), and the
  two latches' inverters leak 12.5 + 11.6 pW in both (MM7 and MM14 in
  the first state, MM15 and MM6 in the second).
- The output stage swaps kinds. With QN high the 3-fin nmos MM24 is off
  (34.9 pW), and 12.7 pW of it is junction/GIDL: its drain sits 0.7 V
  above its gate. With QN low the 3-fin pmos MM25 is off (37.6 pW), and
  its junction/GIDL column reads 0.000: no p path shows GIDL at these
  biases with this card.
- The input stage differs most. With CLK high and D low, both nmos of
  the input stack (MM5, MM4, 3 fins each) are off, and their middle node
  pd1 floats at 0.027 V: 21.1 pW. With CLK low and D high only MM3 of
  the pmos pair is off, while MM1 is on and holds pu1 at 0.030 V, close
  to MH: one device blocks, and the pair leaks 36.3 pW.
- Junction/GIDL takes 28% of the first state and 14% of the second: the
  first has more off nmos with a high drain, two of them of 3 fins (MM24,
  and MM4 over the floating pd1). In the second, the pass
  device MM12 is off with both ends high (MS and SH at 1): no
  subthreshold current flows across it, yet it leaks 8.9 pW, GIDL and
  gate tunnelling into its body and gate.
- Gate tunnelling is about 4% in both. The inputs part is the gate
  current of the input pin held high: 0.79 pW from CLK (mostly into the
  on nmos MM20) in the first state, 1.18 pW from D (into the on nmos MM5)
  in the second.

### Checks of the split, the paths and the slope (S4.9, S4.7)

- S4.9, the split: `otis::verify` runs each state of each chosen cell
  directly with the card and with each card copy; a mechanism's direct
  share is the difference of the two runs, against the surrogate's
  within max(10%, 1 pW) a state. It is a gate (it fails CI on a miss):
  `tests/gates.test` judges the 24 flip-flops, `tests/explain.test`
  DFFHQNx1_R, DFFLQNx1_L and DFFHQx4_SL, with planted points just past
  the limit and two planted patches (the card copies not used by learn,
  or not by the direct runs), which it catches.
- Each path of every state of those three flops against a direct run
  with an ammeter on each terminal that predict counts (`tests/explain.test`
  case explain-direct-1, within max(10%, 1 pW) a path): the paths of
  DFFHQNx1_R agree within 0.05 pW (tt, 2026-12-17).
- S4.7: learn prints each model's subthreshold slope, read from the
  1-fin off table's source current (the drain's also carries GIDL:
  read there, nmos_rvt's slope comes out near 251 mV/decade) at
  |Vds| = VDD - 0.1 V over 0.1 V of Vgs beyond off, beside the first
  document's section 2.2 (about 60 mV/decade ideal, 80 to 120 typical).
  It is a comparison, not a pass mark. S4.9 checks it against an
  independent gate sweep (`decks/gate_sweep.sp`: source and body at
  0 V, gate swept in 1 mV steps) within 2 mV/decade; `tests/slope.test`
  plants a slope tilted past the bound on one model, and a patch that
  reads the drain current.

## Cells (S3)

OTIS builds cells by function class. A kit cell belongs to a class by
its name (CLASSxDRIVE_ASAP7_75t_FLAVOUR) and is accepted in every drive
and flavour the kit has; `otis::cells` confirms the class against the
cell's netlist pins before it characterises it (a name whose pins do
not fit is OTIS-29, naming the cell, its class and both pin lists).

| class | function (as written in Liberty) | kit cells, each in R, L and SL |
|---|---|---|
| DFFHQN | `ff (IQ,IQN)`, `clocked_on : "CLK"`, `next_state : "D"`, QN = `IQN` | DFFHQNx1, x2, x3 |
| DFFHQ | the same, Q = `IQ` | DFFHQx4 |
| DFFLQN | `clocked_on : "!CLK"`, QN = `IQN` | DFFLQNx1, x2, x3 |
| DFFLQ | `clocked_on : "!CLK"`, Q = `IQ` | DFFLQx4 |

These 24 cells are CI's fixed list: `tests/common.tcl` takes them from
`otis::netlist::kit_built` (the kit's cells of the built classes), and
`tests/kit.test` case kit-class-2 names them; `examples/flops_tt.tcl`
writes them out. Latches, the clock gate, the scan flops and
the set/reset flop are not built yet (UNMET.md).

The eight names of S1:

| asked name | kit cell used | built | why |
|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | DFFHQNx1_ASAP7_75t_R | yes, tt | in the kit's R netlist; class DFFHQN |
| DFFHQNx3_ASAP7_75t_R | DFFHQNx3_ASAP7_75t_R | yes, tt | in the kit's R netlist; class DFFHQN |
| DFFLQNx1_ASAP7_75t_L | DFFLQNx1_ASAP7_75t_L | yes, tt | in the kit's L netlist; class DFFLQN |
| DHLx1_ASAP7_75t_R | DHLx1_ASAP7_75t_R | no | in the kit; latch class not built yet |
| DLLx1_ASAP7_75t_SL | DLLx1_ASAP7_75t_SL | no | in the kit; latch class not built yet |
| ICGx1_ASAP7_75t_R | ICGx1_ASAP7_75t_R | no | in the kit; clock gate class not built yet |
| SDFHx1_ASAP7_75t_R | SDFHx1_ASAP7_75t_R | no | in the kit; scan flop class not built yet |
| ASYNC_DFFHx1_ASAP7_75t_R | DFFASRHQNx1_ASAP7_75t_R | no | ASYNC_DFFHx1 is in neither the kit's .cdl nor its .sp; DFFASRHQNx1 is the kit's set/reset flip-flop of the same flavour and the smallest drive; its class is not built yet |

`otis::cells` prints one line for each name that it leaves out or
replaces, naming the kit cell and the reason. A name not in the kit
whose nearest kit cell is of a built class (DFFLQNx9_ASAP7_75t_L, say)
is replaced by that cell, and the line says so.

## Figures

Unless a line names another run, every figure below comes from
`TCLLIBPATH=$PWD tclsh examples/flops_tt.tcl` (the 24 flip-flops; the
`otis::learn` and `otis::verify` output) with an empty run folder and
deck cache, corner tt (7nm_TT.pm, 0.7 V, 25 C), ngspice 45,
`OTIS_JOBS=8`, run on 2026-12-17 with the code of commit 7eafb05 (2 min
17 s of wall time). Parts (S2.8): VDD's and the inputs' held high.
Errors are (surrogate - reference) / reference.

S4.1, surrogate against the direct run of each state, per cell (8 states
each; the worst is the error of greatest magnitude):

| cell | surrogate pW, least to greatest state | worst S4.1 error |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 146.1 to 190.1 | -0.06% |
| DFFHQNx2_ASAP7_75t_R | 182.5 to 228.9 | -0.06% |
| DFFHQNx3_ASAP7_75t_R | 217.9 to 267.7 | -0.09% |
| DFFHQx4_ASAP7_75t_R | 326.5 to 379.0 | -0.05% |
| DFFLQNx1_ASAP7_75t_R | 146.1 to 190.1 | -0.09% |
| DFFLQNx2_ASAP7_75t_R | 182.5 to 228.9 | -0.11% |
| DFFLQNx3_ASAP7_75t_R | 217.9 to 267.7 | -0.06% |
| DFFLQx4_ASAP7_75t_R | 326.5 to 379.0 | -0.03% |
| DFFHQNx1_ASAP7_75t_L | 1216.7 to 1735.5 | -0.13% |
| DFFHQNx2_ASAP7_75t_L | 1508.1 to 2120.7 | -0.10% |
| DFFHQNx3_ASAP7_75t_L | 1799.5 to 2505.9 | -0.09% |
| DFFHQx4_ASAP7_75t_L | 2894.1 to 3530.1 | -0.06% |
| DFFLQNx1_ASAP7_75t_L | 1216.7 to 1735.5 | -0.13% |
| DFFLQNx2_ASAP7_75t_L | 1508.1 to 2120.7 | -0.10% |
| DFFLQNx3_ASAP7_75t_L | 1799.5 to 2505.9 | -0.08% |
| DFFLQx4_ASAP7_75t_L | 2894.1 to 3530.1 | -0.06% |
| DFFHQNx1_ASAP7_75t_SL | 12230.1 to 17766.3 | -0.17% |
| DFFHQNx2_ASAP7_75t_SL | 15114.0 to 21799.0 | -0.14% |
| DFFHQNx3_ASAP7_75t_SL | 17997.9 to 25831.8 | -0.12% |
| DFFHQx4_ASAP7_75t_SL | 29413.5 to 36331.2 | -0.10% |
| DFFLQNx1_ASAP7_75t_SL | 12230.1 to 17766.3 | -0.16% |
| DFFLQNx2_ASAP7_75t_SL | 15114.0 to 21799.0 | -0.13% |
| DFFLQNx3_ASAP7_75t_SL | 17997.9 to 25831.8 | -0.12% |
| DFFLQx4_ASAP7_75t_SL | 29413.5 to 36331.2 | -0.09% |

- S4.1: 192 states, 0 misses; worst error by flavour R -0.11%
  (DFFLQNx2_R, !CLK D !QN), L -0.13% (DFFHQNx1_L, CLK D !QN), SL -0.17%
  (DFFHQNx1_SL, CLK D !QN); the limit is max(5%, 1 pW) a point: pass.
  (With the code of 4a18aa1, before every direct deck had `rshunt`, the
  R figures differed by up to 0.05 points, e.g. DFFLQNx3_R -0.11% then,
  -0.06% now: within the direct runs' read-out difference below.)
- S2.8: each surrogate part against the direct run's part, same limit:
  worst VDD-part error -28.6 pW (DFFHQx4_SL, CLK D Q: -0.10% of its
  part), inputs part +0.001 pW: pass. The direct run read at the low side differs
  from the high side by at most 12.6 pW, 0.05% of a state's power.
- S4.2, against the kit's shipped values of the same `when`: median
  |error| 27.3% (R), 32.6% (L), 32.2% (SL), 29.7% over all; limit 40%:
  pass. Every state is below the shipped value: 190 of the 192 by 20% to
  40%, two L states by 40% to 60%. Histograms of the error as printed
  (bins of (surrogate - shipped) / shipped; the bins above -0.2 are
  empty in every flavour):

      flavour   [-0.6, -0.4)   [-0.4, -0.2)
      R               0             64
      L               2             62
      SL              0             64
      all             2            190

- S4.4: all 24 pass. A positive-edge flop: 43 of 43 samples match and 0
  of 11 inactive clock edges change its output; a negative-edge flop: 41
  of 41 compared samples match (two fall before its first active edge),
  0 of 10 inactive edges change it. The stimulus has 22 clock edges in
  two stretches, so that 9 of the 11 judged falling edges of a
  positive-edge flop and 6 of the 10 judged rising edges of a
  negative-edge flop see data opposite to the stored value
  (`tests/function.test` case 1.4 counts them).
- learn for the 24 cells (6 models, 36 device kinds): 60 decks, 60 runs
  in 21.9 s (per model a fin check, a 1-fin device sweep and 4 stack
  decks with the card, and a fin check and a 1-fin sweep with each of
  the 2 card copies); every fin check, the copies' too, is within its
  bound; the stack gate passes on 24 stacks, worst -1.92%.
- S4.9, explain's split: 384 points (24 cells x 8 states x 2
  mechanisms), 0 misses of the limit max(10%, 1 pW) a state; worst
  error gate tunnelling -0.174 pW (DFFHQNx1_SL, !CLK !D !QN: surrogate
  9.548, direct 9.722 pW), junction/GIDL +0.249 pW (DFFLQNx3_L, !CLK !D
  QN: 60.448 against 60.199 pW): pass.
- S4.7 and S4.9, the subthreshold slope of each model (1 fin, |Vds| =
  0.6 V, |Vgs| 0 to 0.1 V beyond off), from the table's source current
  and from the independent gate sweep (101 points), in mV/decade; "Leakage
  Current in Deep-Submicron CMOS Circuits", section 2.2, gives about 60
  ideal and 80 to 120 typical, so these FinFET devices sit near the
  ideal:

      model       table    gate sweep   table - sweep
      nmos_rvt    60.717   60.886       -0.169
      nmos_lvt    61.403   61.407       -0.003
      nmos_slvt   61.527   61.527       +0.000
      pmos_rvt    59.958   59.969       -0.011
      pmos_lvt    60.235   60.237       -0.002
      pmos_slvt   60.547   60.541       +0.006

  The bound is 2 mV/decade: pass.
- S2.7, `otis::verify -unseen 40` (default seed 1) in the S1 session
  (`TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl`, commit c727f83,
  2026-12-17): 40 of the 192 points, worst -0.14% (DFFHQNx2_SL, CLK D
  !QN: surrogate 17877.820, direct 17903.125 pW), 0 misses: pass.
- S4.3 (`tests/s43.test`): yosys 0.69's `dfflibmap` prefers the Q-output
  cells, so the small design (four rising-edge and two falling-edge
  flops, `tests/cases/design/flops.v`) is mapped in two `dfflibmap`
  runs: the flops on d0, d1 and d4 with the Q-output cells excluded
  (`-dont_use`), then the rest. Each flop's cell is checked by its
  `clocked_on`, and `report_power` by one flop of each class.

Learn and predict against direct runs, side by side, one ngspice job
(`TCLLIBPATH=$PWD tclsh bench/side_by_side.tcl`, 24 flip-flops at tt,
commit 7eafb05, 2026-12-17; a benchmark, not a test):

| | ngspice runs | learn s | predict s | total s |
|---|---|---|---|---|
| session, empty deck cache | 60 | 41.1 | 0.127 | 41.2 |
| session again, the same cache (a new tclsh) | 0 | 3.40 | 0.123 | 3.53 |
| direct `.op` of every state, one run a state | 192 | - | - | 50.0 |

- The session from an empty cache takes 0.825 of the wall time of the
  direct runs of its 192 states (goal: less than the direct runs): met,
  with less margin than before the card copies (commit 4a18aa1: 36 runs,
  14.4 s, 0.295). The 24 more decks are those of the card copies (a fin
  check and a 1-fin sweep a model and copy), which explain's split needs.
  Run alone, nmos_rvt's 1-fin sweep took 0.38 s with the card and 0.37 s
  with either copy, its fin check 0.83 s and 0.81 to 0.82 s: the copies'
  decks are not slower. A profile of the same learn (empty cache,
  OTIS_JOBS=1, commit 3e14a15, 2026-12-17) spent 24.0 s of its 39.7 s in
  the 60 ngspice runs and the other 15.7 s in Tcl, reading the runs'
  output into tables (each kept in the cache, so that a second learn
  reads it back: 3.4 s above) and checking them.
- predict: 0.66 ms a state (0.64 ms with the cache full); goal at most
  1 ms a state: met.
- A second session with the cache full makes no ngspice run; its learn
  reads the tables kept beside each deck's output in the cache.
- The direct run here is the first of the two that `otis::verify` makes
  of a state (read at the high side): 50.0 s / 192, about 0.26 s a
  state, deck rendering and reading included.
## Tools and versions

The figures in this README were made with ngspice-45, OpenSTA 3.1.0
(`sta -version`) and Yosys 0.69+post (git sha1 v0.69), on Debian 13 with
tclsh 8.6.16. `bash .ci/run` prints each tool's version before the
tests. Where a tool is not on PATH it installs the Debian 13 package:
ngspice 44.2+ds-1, opensta 0~20191111gitc018cb2+dfsg-1.1 (`sta -version`
2.0.17) or yosys 0.52-2. It then checks that ngspice loads the kit's
`bsimcmg.osdi`, and stops with a message naming the ngspice version if
it does not. Debian's ngspice 44.2 loads it. Debian's OpenSTA stops on
the Liberty OTIS writes ("missing one or more thresholds"), so S4.3
fails with it (UNMET.md). `bash .ci/run --tools` runs only these checks.
