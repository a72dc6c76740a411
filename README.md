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
`UNMET.md` lists every figure not yet met and every item not built. This
page is the start: set-up, the commands, the cells and the headline
figures. How OTIS measures and checks, with the full figures, is in
[`docs/`](docs/README.md), one file a subject.

## Set-up

The kit is used where it lies, in `$PDK_ROOT/asap7` (netlists, the
BSIM-CMG cards and `bsimcmg.osdi`); OTIS looks for it nowhere else. The shipped NLDM Liberty under
`$FLOW_HOME/platforms/asap7/lib/NLDM` supplies the header and the
comparison values. Both variables must be set; OTIS has no default path
for either and stops with an error naming the one that is missing. The
tools needed are ngspice 45, `sta` (OpenSTA), `yosys`, tclsh 8.6 with
tcllib, `setsid` (util-linux), which gives each ngspice run a process
group of its own, and `stdbuf` (coreutils), under which ngspice runs
with its output line-buffered so that its log keeps its lines in order.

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

All eight names are built. `otis::cells` confirms seven as they are
(DFFHQNx1_R, DFFHQNx3_R, DFFLQNx1_L, DHLx1_R, DLLx1_SL, ICGx1_R,
SDFHx1_R) and prints one line for the eighth: ASYNC_DFFHx1 is not in the
kit, and the kit's set/reset flop DFFASRHQNx1_R is characterised in its
place (OTIS-33). Every other command runs as written (section Cells, S3,
has the table).

Characterise every kit cell of the built classes at tt (the 99 cells CI
builds: 24 flip-flops, 24 scan flops, 3 set/reset flops, 18 latches, 30
clock gates) and verify them; this writes `otis_built_tt.lib` and prints
a table of figures by class and flavour:

    TCLLIBPATH=$PWD tclsh examples/built_tt.tcl

`examples/flops_tt.tcl` does the same for the 24 flip-flops alone.

Learn the tables of every device kind of the kit's sequential cells
(33 types in each of R, L and SL; no `otis::cells` needed):

    package require otis
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::learn -stacks {1 2 3} -kinds kit

Run the tests (what `.ci/run` calls):

    tclsh tests/all.tcl

`.ci/run` then runs the cases that issues hand over, from the project's
shared folder beside the checkout (`../shared/cases`: c-corner-names,
c-card-edit, c-off-tt, c-split-ss, c-ff, c-card-include), through
`.ci/cases`; a case that fails or is missing fails CI.

Both use `$OTIS_RUN_DIR` as the run folder, which holds the tables, the
per-worker ngspice folders, and the deck cache `$OTIS_CACHE`. The session
defaults to `./otis_run`; the tests default to `tests/run`. Both are
ignored by git.
`$OTIS_JOBS` sets how many ngspice runs go at once (default: the number
of processors; one thread each).

The tool versions that made the figures, and what `.ci/run` installs
where a tool is missing: [docs/tools.md](docs/tools.md).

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

`otis::corner`: the names tt, ss and ff (in any case) are the
specification's corners, each bound to the kit's card, VDD and
temperature of S2.1 (tt 7nm_TT.pm, 0.7 V, 25 C; ss 7nm_SS.pm, 0.63 V,
100 C; ff 7nm_FF.pm, 0.77 V, 0 C); one of them given another card (a copy
of the kit's card elsewhere too), VDD or temperature is OTIS-19, naming
the value given and the value bound. Any other name is a point of your
own, for any card (a name of the kit's `models/ngspice`, or a path), VDD
and temperature: learn, predict and explain run there (but learn stops
with OTIS-95 at cold points: at 0.7 V from -20 C with 7nm_TT.pm, -15 C
with 7nm_SS.pm and -24 C with 7nm_FF.pm, UNMET.md); write_lib and
verify's fixed list need the kit's shipped Liberty of the corner, which
exists for tt, ss and ff only, and stop with OTIS-141 before anything is
written (a library at another point is S5.2, in UNMET.md). What CI
judges off tt: [docs/figures.md](docs/figures.md), sections ss and ff.

`otis::explain CELL STATE` prints why one state of a chosen cell leaks
([docs/explain.md](docs/explain.md)) and returns the same content as a dict.
`otis::verify` runs CI's fixed list (every state of every chosen cell at
the corner set); `otis::verify -unseen N ?-seed S?` instead draws N of
the (cell, state, corner) points that learn never saw: every state
written of every kit cell of a built class (section Cells) at every
corner the draw takes (tt alone so far, UNMET.md); its first line
prints how many points that is. It draws by a splitmix64
generator written in the package and seeded by S alone (default 1), runs
learn and predict for the drawn cells and a direct `.op` of each drawn
state, prints each point, the worst and the S4.1 verdict, and puts the
session back as it was. Its files go to `unseen/` in the run folder; its
decks come from the deck cache.

## The flow, one file a step (`otis/`)

| file | step |
|---|---|
| `kit.tcl` | the kit on this machine; `otis::corner` (card, VDD, temperature); the card's flags of each leakage mechanism, and card copies with one mechanism switched off, each checked against the card (the same models, parameters and files read, but that mechanism's) |
| `netlist.tcl` | reads a cell's subckt from the kit's plain netlist; the built classes by function (DFFHQN, DFFHQ, DFFLQN, DFFLQ, DHL, DLL, ICG), each confirmed against a cell's pins, and the states each class can reach; `otis::cells` |
| `decks.tcl`, `decks/*.sp` | SPICE deck templates, rendered by `string map`, cached by the sha256 of their text and of the content of each file they read (the card and any file the card reads in turn, the OSDI model: a card changed in place is a new deck), run by ngspice in batch mode, one folder and one thread per run, each run bounded ([docs/bounds.md](docs/bounds.md)) |
| `learn.tcl` | per model: a fin check (1 to 15 fins), a device sweep (terminal currents d, g, s, b with the gate at either rail, over source and drain voltage), fin scaling, and stack sweeps (2 and 3 off devices in series, over Vds) with the stack gate (a model it misses, or does not judge, has its cells left out of predict and the library, each named with the reason) |
| `learn_slope.tcl`, `decks/gate_sweep.sp` | S4.7: each model's subthreshold slope from its off table; S4.9: the same against an independent gate-voltage sweep |
| `table.tcl` | the look-up tables and their interpolation (pure helpers): geometric between values of one sign, linear otherwise and, in a device table, within a grid step of the diagonal; a device read on its diagonal |
| `predict.tcl` | storage nodes by three-valued switch-level propagation with branching (a count of branches bounds it: OTIS-121), channel-connected groups, nodes of off stacks and weakly driven nodes solved by current balance (Brent's method in 0..VDD; nodes joined by a device that is on solved as one), the sum; work kept for one predict (logic per netlist and state, balances, table values) |
| `explain.tcl` | `otis::explain`: storage nodes (feedback loops that can hold either value; loops whose values are fixed are named apart), each holding, transparent (and the pin it follows: D, or SI where SE selects it) or forced by the clear or the preset, the stored bit and the paths its value opens, leaking paths, the split by mechanism, the card's flags |
| `liberty.tcl` | `otis::write_lib`: one Liberty file per cell (with `area` from the kit's LEF), merged by `make`; a strict Liberty reader |
| `verify.tcl` | the direct reference (ngspice `.op` of the full cell netlist per state, with the card or a card copy, with ammeters on chosen terminals) and the gates S4.1, S2.8, S4.2, S4.9 |
| `verify_unseen.tcl` | `otis::verify -unseen N ?-seed S?` (S2.7): the points, the seeded draw, the flow for the drawn cells, S4.1 |
| `verify_function.tcl`, `decks/transient*.sp` | S4.4: a transient run of the cell netlist against the Liberty's function (ff, latch or the clock gate's statetable) |
| `stats.tcl` | worst, median, histogram |
| `bench/side_by_side.tcl`, `bench/baseline.tcl` | not a step: a benchmark of the session against a plain `.op` a state ([docs/figures.md](docs/figures.md)) |

## How OTIS measures and checks (`docs/`)

| file | subject |
|---|---|
| [docs/measuring.md](docs/measuring.md) | how leakage is measured: why every current is read at a terminal held at 0 V, the device, stack and direct decks and why they are written so, weakly driven nodes, nodes joined by a device that is on, the mixing beside a table's diagonal, `rshunt`, the direct reference |
| [docs/bounds.md](docs/bounds.md) | what bounds a run (S2.9): iteration counts, OTIS-NOCONV and OTIS-103, the watchdog, the transient deck, the tools' time-outs in the tests |
| [docs/fins.md](docs/fins.md) | the fin check (S2.3) and its measured departures |
| [docs/stack-gate.md](docs/stack-gate.md) | the stack gate of learn: its bounds, what a miss stops, its measured errors at tt and ss |
| [docs/explain.md](docs/explain.md) | reading `otis::explain` (S2.5): what it prints, two states of DFFHQNx1_R and how to read them, the latches and the clock gate, the scan and set/reset flops (forced loops, what the master follows), the `jss` probe |
| [docs/checks.md](docs/checks.md) | how the split, the paths and the slope are checked (S4.9, S4.7) |
| [docs/flow.md](docs/flow.md) | the latches, the clock gate, the scan and set/reset flops in Yosys and OpenSTA: what dfflibmap and clockgate map them to, how OpenSTA weighs their `when` strings (S4.3) |
| [docs/figures.md](docs/figures.md) | every figure with its run: per-cell S4.1, S2.8, S4.2 histograms, S4.4, learn's counts, S4.9, the slopes, S2.7, S4.3, the benchmark |
| [docs/tools.md](docs/tools.md) | tools and versions, what `.ci/run` installs and checks |

## Cells (S3)

OTIS builds cells by function class. A kit cell belongs to a class by
its name (CLASSxDRIVE_ASAP7_75t_FLAVOUR) and is accepted in every drive
and flavour the kit has; `otis::cells` confirms the class against the
cell's netlist pins before it characterises it (a name whose pins do
not fit is OTIS-29, naming the cell, its class and both pin lists).

| class | function (as written in Liberty) | kit cells, each in R, L and SL | states written |
|---|---|---|---|
| DFFHQN | `ff (IQ,IQN)`, `clocked_on : "CLK"`, `next_state : "D"`, QN = `IQN` | DFFHQNx1, x2, x3 | 8 over CLK D QN |
| DFFHQ | the same, Q = `IQ` | DFFHQx4 | 8 over CLK D Q |
| DFFLQN | `clocked_on : "!CLK"`, QN = `IQN` | DFFLQNx1, x2, x3 | 8 over CLK D QN |
| DFFLQ | `clocked_on : "!CLK"`, Q = `IQ` | DFFLQx4 | 8 over CLK D Q |
| SDFH | scan flop: `ff (IQ,IQN)`, `clocked_on : "CLK"`, `next_state : "(D & !SE) \| (SI & SE)"` (SE high takes SI), QN = `IQN` | SDFHx1, x2, x3, x4 | 32 over CLK D SE SI QN |
| SDFL | the same, `clocked_on : "!CLK"` | SDFLx1, x2, x3, x4 | 32 over CLK D SE SI QN |
| DFFASRHQN | set/reset flop: `ff (IQ,IQN)`, `clocked_on : "CLK"`, `next_state : "D"`, `clear : "!RESETN"`, `preset : "!SETN"`, `clear_preset_var1 : H`, `clear_preset_var2 : L` (both low: the set wins, QN = 0), QN = `IQN` | DFFASRHQNx1 | 20 over CLK D RESETN SETN QN |
| DHL | `latch (IQ,IQN)`, `enable : "CLK"`, `data_in : "D"`, Q = `IQ` | DHLx1, x2, x3 | 6 over CLK D Q |
| DLL | `enable : "!CLK"`, Q = `IQ` | DLLx1, x2, x3 | 6 over CLK D Q |
| ICG | `clock_gating_integrated_cell : latch_posedge_precontrol`; `statetable ("CLK ENA SE", "IQ")`: while CLK is low IQ = ENA or SE, while it is high IQ holds; GCLK `state_function : "CLK & IQ"`; pins CLK, ENA, SE, GCLK with `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin`, `clock_gate_out_pin`; IQ `direction : internal` | ICGx1, x2, x3, x4, x5 and the DC drives x2p67, x4, x5p33, x6p67, x8 | 12 over CLK ENA SE GCLK |

These 99 cells (33 types a flavour, S3) are CI's fixed list:
`tests/common.tcl` takes them from `otis::netlist::kit_built` (the kit's
cells of the built classes), and `tests/kit.test` case kit-class-2 names
them; `examples/built_tt.tcl` writes them out. kit-class-6, 7 and 8 read
each cell's flavour, output pin and clock edge or enable sense off its
transistors, apart from the class table, and each clock gate's GCLK as
the NAND of CLK and its latch, inverted; kit-class-7 also finds the
clock gate's latch transparent while CLK is low, as its statetable says.
kit-class-8 finds in each scan flop the master's input node pulled low
by two chains, D with SE's inverse and SI with SE, and in the set/reset
flop two inputs that pull a storage node high through p devices while
low (active low).

Pin names. The kit's plain netlists spell the set/reset flop's reset and
set `RESETn` and `SETn`; its LEF and its shipped Liberty spell them
`RESETN` and `SETN`, and those are the names Yosys and OpenSTA see.
OTIS writes the LEF's names. The class records the map
(`netlist_pins {RESETN RESETn SETN SETn}`); `otis::cells` confirms the
netlist's pins under the netlist's spelling and renames the nets to the
LEF's in the record that predict and explain read. The decks instantiate
the kit's subckt text as it is: ngspice reads node names without case,
so `RESETN` in a deck reaches `RESETn` in the subckt. Every other pin of
the 99 cells is spelt the same in the netlist, the LEF and the shipped
Liberty (kit-class-9 reads each MACRO's pins from the LEF).

| Liberty and LEF | kit netlist (`asap7sc7p5t_28_*.cdl`) | cell |
|---|---|---|
| RESETN | RESETn | DFFASRHQNx1 (R, L, SL) |
| SETN | SETn | DFFASRHQNx1 (R, L, SL) |

Only states a cell can reach are written (`otis::netlist::cell_states`):
a state over the pins is written when some value of the storage bit
makes every output equal its function and, where the storage is
transparent, equal to what drives it. Left out, with the reason:

- latches: Q unlike D while the latch is transparent (DHL: `CLK * D *
  !Q` and `CLK * !D * Q`; DLL: the same with `!CLK`): a transparent
  latch passes D to Q;
- the clock gate: GCLK high while CLK is low (`!CLK * ... * GCLK`, four
  states): GCLK is CLK and the latch;
- the set/reset flop: QN against an active clear or preset, 12 of its 32
  pin states: QN high with SETN low (the set holds QN low, with RESETN
  low too: the set wins), and QN low with RESETN low and SETN high. It
  writes the other 20, the same 20 that the kit's shipped Liberty lists
  (kit-states-6). Why the set wins, from the netlist: with both low,
  SETn holds the master's MS and, through the slave's NAND (SH = NAND(SS,
  SETn) while CLK is low, SH = MS while it is high), the slave's SH high
  whatever CLK and D, so QN = !SH is low; RESETn only forces MH and SS
  high, which the NANDs with SETn low do not pass on. OTIS writes that as
  `clear_preset_var1 : H` and `clear_preset_var2 : L` (IQ high, IQN and
  QN low).

The same states are left out by the netlists themselves: kit-states-5
solves every state of every latch, clock gate and set/reset flop (and of
the x1 or x4 of each flip-flop and scan flop class) by the switch-level
logic solve of predict, and finds one set of node values for each state
written and none for each state left out (816 and 192). The clock
gate's latch value enters the `when` strings through GCLK: while CLK is
high GCLK is the latch, while CLK is low the latch is ENA or SE (the
kit's shipped Liberty writes the same twelve states). How OpenSTA
weighs them is in [docs/flow.md](docs/flow.md).

The DC clock gates hold two cross-coupled pairs besides the latch
(net0175/net0212 and net0162/net0207 in ICGx2p67DC): diode-connected
devices whose values no pin changes, filling the cell with gate
capacitance. No device of a pair has a voltage across its channel; the
four that are on leak through their gates (`otis::explain
ICGx4DC_ASAP7_75t_R {CLK&ENA&!SE&GCLK} -full`: 6.6 pW in all, all of it
gate tunnelling, 2026-12-17). explain names the pairs `fixed`, not
storage ([docs/explain.md](docs/explain.md)). The
direct runs of these cells needed the KLU solver, and in one state of
the R ones a second run at reltol 1e-3 ([docs/measuring.md](docs/measuring.md)).

The kit disagrees with itself on the area of those five DC clock gates
in L and SL: their LEF MACRO is 2.592 x 0.27 um (0.69984 um^2) in every
flavour, the shipped Liberty of R says 0.69984 and those of L and SL
0.70038. OTIS writes the LEF's area (`tests/liberty.test`, liberty-9.1).

The eight names of S1:

| asked name | kit cell used | built | why |
|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | DFFHQNx1_ASAP7_75t_R | yes, tt | in the kit's R netlist; class DFFHQN |
| DFFHQNx3_ASAP7_75t_R | DFFHQNx3_ASAP7_75t_R | yes, tt | in the kit's R netlist; class DFFHQN |
| DFFLQNx1_ASAP7_75t_L | DFFLQNx1_ASAP7_75t_L | yes, tt | in the kit's L netlist; class DFFLQN |
| DHLx1_ASAP7_75t_R | DHLx1_ASAP7_75t_R | yes, tt | in the kit's R netlist; class DHL |
| DLLx1_ASAP7_75t_SL | DLLx1_ASAP7_75t_SL | yes, tt | in the kit's SL netlist; class DLL |
| ICGx1_ASAP7_75t_R | ICGx1_ASAP7_75t_R | yes, tt | in the kit's R netlist; class ICG |
| SDFHx1_ASAP7_75t_R | SDFHx1_ASAP7_75t_R | yes, tt | in the kit's R netlist; class SDFH |
| ASYNC_DFFHx1_ASAP7_75t_R | DFFASRHQNx1_ASAP7_75t_R | yes, tt | ASYNC_DFFHx1 is in neither the kit's .cdl nor its .sp; DFFASRHQNx1 is the kit's set/reset flip-flop (active-low RESETN and SETN) of the same flavour and the smallest drive; class DFFASRHQN |

`otis::cells` prints one line for each name that it leaves out or
replaces, naming the kit cell and the reason; for the S1 list that is
the one line of ASYNC_DFFHx1 (OTIS-33). A name not in the kit
whose nearest kit cell is of a built class (DFFLQNx9_ASAP7_75t_L, say)
is replaced by that cell, and the line says so.

## The Liberty in Yosys and OpenSTA

`otis::write_lib FILE` writes FILE, with every cell built, and beside it
one merged library per flavour, as the kit ships them: `otis_tt_R.lib`,
`otis_tt_L.lib` and `otis_tt_SL.lib` for FILE `otis_tt.lib` (libraries
`otis_tt_R` and so on; only flavours with built cells; OTIS-59 prints
their paths). Units, thresholds, slew derate and operating conditions
come from the header of the kit's NLDM Liberty of the same corner.

Map a design with one flavour. With all three in one file, `dfflibmap`
puts a flop on whichever flavour it meets first (a negative-edge flop
went to DFFLQx4_ASAP7_75t_SL). Yosys 0.69 keeps one `yosys-abc` process
and talks to it through a pipe, and that dialogue hung where TERM was
unset and TMPDIR long (`synth` did not end in 20 s; 2026-12-17). So run
abc through a wrapper, which makes yosys start one `yosys-abc` process
a call (`abc.sh`: `#!/bin/sh` and `exec yosys-abc "$@"`), with the kit's
gates decompressed from
`$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz`
and the INVBUF file beside it:

    read_verilog design.v
    read_liberty -lib otis_tt_R.lib
    read_liberty -lib SIMPLE_RVT_TT.lib
    read_liberty -lib INVBUF_RVT_TT.lib
    synth -top TOP -noabc
    abc -exe ./abc.sh
    opt -fast
    dfflibmap -liberty otis_tt_R.lib
    abc -exe ./abc.sh -liberty SIMPLE_RVT_TT.lib -liberty INVBUF_RVT_TT.lib
    write_verilog -noexpr mapped.v

`yosys -q -s map_R.ys`, with TERM unset and a long TMPDIR, ended in
0.36 s and put the six flops of `tests/cases/design/flops.v` on R cells
(4 DFFHQx4_R, 2 DFFLQx4_R); with `otis_tt_SL.lib`, on SL cells
(2026-12-17; `tests/s43.test` cases s43-y.* and s43-b.13 run the same).

Reading OTIS's library after the kit's, to report the leakage of a
design the flow synthesised: with OpenSTA 3.1.0 (the kit's RVT TT SEQ
Liberty read first, then `otis_tt_R.lib`, on the small design;
2026-12-17), `report_power` takes each flop's leakage from OTIS,
weighted by the activities (DFFHQx4_R: 348.8 pW, against 473.7 pW from
the kit alone), and `report_checks` is the same as with the kit alone
(slack 122.286 ps). But the flops' internal power and pin capacitance
read as 0 in that run (the Sequential group's total power 0.28 uW,
against 16.28 uW with the kit alone), with warnings 1110 and 1111 for
each cell. Read the Leakage column only (per instance, or the
Sequential group's); the total and internal power of such a run are
wrong. Read in the other order, the numbers are the kit's.

The latches, the clock gate, the scan flops and the set/reset flop in
Yosys and OpenSTA (what dfflibmap and clockgate map them to, how
OpenSTA weighs their `when` strings, and what was measured) are in
[docs/flow.md](docs/flow.md).

## Figures, in short

Every figure here is given in full, with more detail, in
[docs/figures.md](docs/figures.md). Unless a line names another run,
each comes from `TCLLIBPATH=$PWD tclsh examples/built_tt.tcl` (the 99
built cells: 24 flip-flops, 24 scan flops, 3 set/reset flops, 18
latches, 30 clock gates) in a clean clone of commit 0389cc5 with an
empty run folder and deck cache, corner tt (7nm_TT.pm, 0.7 V, 25 C),
ngspice 45, `OTIS_JOBS=6`, 2026-12-17 (8 min 45 s). Errors are
(surrogate - reference) / reference.

- S4.1, surrogate against the direct run of each state: 1488 states, 0
  misses; worst error by flavour R +0.55%, L +0.63%, SL +0.64% (each
  SDFHx1, !CLK D !SE SI !QN); by class, flip-flops -0.03% to -0.17%,
  scan flops +0.50% to +0.64%, the set/reset flop +0.32% (R), -0.20%
  (L, SL), latches -0.12% to -0.20%, clock gates -0.08% (R), -0.11%
  (L), -0.16% (SL); the limit is max(5%, 1 pW) a point: pass.
- S2.8, each part against the direct run's part: worst VDD-part error
  +133.5 pW, inputs part +0.019 pW: pass.
- S4.2, against the kit's shipped values of the same `when`: median
  |error| 26.8% (R), 32.0% (L), 31.6% (SL), 29.5% over all; by class the
  scan flops 26.8% to 32.4%, the set/reset flop 26.5% (R), 32.9% (L),
  32.5% (SL); limit 40%: pass. Every state is below the shipped value.
- S4.4: all 99 cells' functions agree with a transient run: pass.
- S4.9, explain's split: 2976 points (1488 states x 2 mechanisms), 0
  misses of the limit max(10%, 1 pW) a state; worst error gate
  tunnelling +0.460 pW, junction/GIDL +1.141 pW: pass.
- S4.7 and S4.9, the subthreshold slope (1 fin, |Vds| = 0.6 V): 59.958
  (pmos_rvt) to 61.527 (nmos_slvt) mV/decade from the tables, near the
  ideal of "Leakage Current in Deep-Submicron CMOS Circuits", section 2.2
  (about 60; 80 to 120 typical); each within 0.169 mV/decade (nmos_rvt)
  of the independent gate sweep, bound 2: pass.
- S2.7, `otis::verify -unseen 40` (default seed 1) in the S1 session
  (`TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl`, the same clone of
  commit 0389cc5 and its run folder, 2026-12-17, 8.9 s): 40 of the 1488
  points, worst +0.32% (SDFHx1_SL, !CLK D !SE !SI QN), 0 misses: pass.
- Benchmark (`OTIS_RUN_DIR=... TCLLIBPATH=$PWD tclsh
  bench/side_by_side.tcl`, the 24 flip-flops at tt, 192 states, commit
  5fb90ef, 2026-12-17; a benchmark, not a test): the session (corner,
  cells, learn, predict, write_lib) against the baseline of
  `bench/baseline.tcl`, a plain ngspice `.op` of every state (a deck a
  cell, an instance a state with its nodesets, its powers within
  max(5%, 1 pW) of the direct runs), each a process of its own under
  `/usr/bin/time -v`:

  | jobs | | ngspice runs | wall s | peak MiB |
  |---|---|---|---|---|
  | 1 | session, empty deck cache | 36 | 10.55 | 140.2 |
  | 1 | session, cache full | 0 | 1.85 | 138.5 |
  | 1 | baseline | 24 | 1.55 | 45.7 |
  | 8 | session, empty deck cache | 36 | 6.50 | 140.1 |
  | 8 | session, cache full | 0 | 1.80 | 138.5 |
  | 8 | baseline | 24 | 0.68 | 45.7 |

  The session from an empty cache takes 6.8 times the baseline's wall
  time with one job each (9.5 times at 8) and 3.1 times its memory; with
  the cache full, 1.2 times its wall time. Learn with the cache full
  takes 0.28 s. Issue 15's goals: the session's peak memory at most 200
  MiB, met; learn with the cache full at most 1 s, met; below the
  baseline's wall time with one job each, not met (UNMET.md).
