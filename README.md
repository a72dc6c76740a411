# OTIS: Off-state Table Inference Surrogate

OTIS is a Tcl package, `package require otis`, that writes
state-dependent leakage Liberty for the ASAP7 sequential cells from a few
ngspice device sweeps, instead of one transistor-level run per cell
state. For each state of a cell, it finds the storage-node values, solves
the middle nodes of off stacks, and sums the tabulated terminal currents.
It then writes a Liberty file that OpenSTA and Yosys read, and checks that
file against direct ngspice runs of the full cell netlist and against the
kit's shipped tables.

The specification is `SPEC.md` in the project's shared folder (items S1 to
S7); `UNMET.md` lists every figure not yet met and every item not built.

## Set-up

The kit is used where it lies, in `$PDK_ROOT/asap7` (netlists, the
BSIM-CMG cards and `bsimcmg.osdi`). The shipped NLDM Liberty under
`$FLOW_HOME/platforms/asap7/lib/NLDM` supplies the header and the
comparison values. Both variables must be set; OTIS has no default path
for either and stops with an error naming the one that is missing. The
tools needed are ngspice 45, `sta` (OpenSTA), `yosys`, and tclsh 8.6
with tcllib.

Run the S1 session, restricted to the cells built today; this writes
`otis_tt.lib`:

    TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl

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
    otis::learn -stacks {1 2 3}
    otis::predict -states all
    otis::write_lib FILE
    otis::verify ?-lib FILE? ?-unseen N?

`otis::verify -unseen N` and `otis::explain` are not built yet (UNMET.md).

## The flow, one file a step (`otis/`)

| file | step |
|---|---|
| `kit.tcl` | the kit on this machine; `otis::corner` (card, VDD, temperature) |
| `netlist.tcl` | reads a cell's subckt from the kit's plain netlist; the function of each built cell class; `otis::cells` |
| `decks.tcl`, `decks/*.sp` | SPICE deck templates, rendered by `string map`, cached by the sha256 of their text, run by ngspice in batch mode, one folder and one thread per run |
| `learn.tcl` | device sweeps (terminal currents d, g, s, b of each device kind with its gate at either rail, over source and drain voltage) and stack sweeps (2 and 3 off devices in series, over Vds) |
| `table.tcl` | the look-up tables and their interpolation (pure helpers) |
| `predict.tcl` | storage nodes by switch-level propagation, channel-connected groups, nodes of off stacks and weakly driven nodes solved by current balance, the sum |
| `liberty.tcl` | `otis::write_lib`: one Liberty file per cell, merged by `make`; a strict Liberty reader |
| `verify.tcl` | the direct reference (ngspice `.op` of the full cell netlist per state) and the gates S4.1, S4.2 |
| `verify_function.tcl`, `decks/transient.sp` | S4.4: a transient run of the cell netlist against the Liberty's function |
| `stats.tcl` | worst, median, histogram |

### How leakage is measured

The leakage power of a state (S2.8) is the power delivered by VDD and by
each input pin held high. With this BSIM-CMG model, the source and drain
resistances are very small. As a result, a current read through a node at
+0.7 V is quantised. Sweeping the drain of one 3-fin nmos from 0.6999 V
to 0.7001 V in 10 uV steps, the drain current read there moved in steps
of 0.114 pA, while the source current read at 0 V moved at every step
(ngspice 45, 7nm_TT.pm, 2026-12-17; `tests/resolution.test` runs this
sweep and checks both). OTIS therefore reads every current it uses at a
terminal held at 0 V:

- the device sweeps put the measured terminal at 0 V and refer the other
  terminals to it through unity VCVS (source frame, drain frame);
- the direct reference reads VDD x (current into VSS + currents into the
  inputs held low), which by current balance equals the power delivered
  by VDD and the inputs held high. `otis::verify` also prints how far
  the VDD-side reading differs (0.845 pW at most on DFFHQNx1 at tt).

A node pulled up only through an n device (or down only through a p
device) is driven weakly: in DFFHQNx1 with CLK low and D low, node pd1
(between MM5 and MM4) sits at 0.666 V in the direct run, not at 0.7 V.
predict solves such nodes by current balance, like the middle of an off
stack; treating them as rails put the CLK-low states 1% to 1.8% high.

The direct reference takes the subckt text from the kit file by its own
reader, not through the parser that feeds predict. Each run holds the
storage nodes at their intended rails through switches, then opens them
in a DC sweep, and checks that each node stayed at its rail; a run in
which one did not is an error, never a value.

## Cells (S3)

| asked name | kit cell used | built | why |
|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | DFFHQNx1_ASAP7_75t_R | yes, tt | in the kit's R netlist |
| DFFHQNx3_ASAP7_75t_R | DFFHQNx3_ASAP7_75t_R | no | in the kit; not built yet |
| DFFLQNx1_ASAP7_75t_L | DFFLQNx1_ASAP7_75t_L | no | in the kit; not built yet |
| DHLx1_ASAP7_75t_R | DHLx1_ASAP7_75t_R | no | in the kit; not built yet |
| DLLx1_ASAP7_75t_SL | DLLx1_ASAP7_75t_SL | no | in the kit; not built yet |
| ICGx1_ASAP7_75t_R | ICGx1_ASAP7_75t_R | no | in the kit; not built yet |
| SDFHx1_ASAP7_75t_R | SDFHx1_ASAP7_75t_R | no | in the kit; not built yet |
| ASYNC_DFFHx1_ASAP7_75t_R | DFFASRHQNx1_ASAP7_75t_R | no | ASYNC_DFFHx1 is in neither the kit's .cdl nor its .sp; DFFASRHQNx1 is the kit's set/reset flip-flop of the same flavour and the smallest drive |

`otis::cells` prints one line for each name that is not built, naming
the kit cell and the reason.

## Figures

Every figure below comes from `TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl`
(`otis::verify` output), corner tt (7nm_TT.pm, 0.7 V, 25 C), ngspice 45,
run on 2026-12-17 on the commit that added this README.

| state (CLK D QN) | surrogate pW | direct pW | error |
|---|---|---|---|
| 0 0 0 | 190.109 | 190.124 | -0.01% |
| 0 0 1 | 163.135 | 163.160 | -0.02% |
| 0 1 0 | 175.950 | 175.985 | -0.02% |
| 0 1 1 | 188.406 | 188.383 | +0.01% |
| 1 0 0 | 171.355 | 171.360 | -0.00% |
| 1 0 1 | 147.048 | 147.102 | -0.04% |
| 1 1 0 | 146.085 | 146.239 | -0.11% |
| 1 1 1 | 161.502 | 161.606 | -0.06% |

- S4.1: the worst error is -0.11%, against a limit of max(5%, 1 pW) per
  point: pass.
- S4.2: the median |error| against the shipped values is 27.3% for R and
  over all, against a limit of 40%: pass. All 8 states are 20% to 40%
  below the shipped values.
- `learn`: 36 decks (24 device sweeps on a 12.5 mV grid, 12 stack
  sweeps). From an empty cache with one job at a time (`OTIS_JOBS=1`),
  it made 36 ngspice runs in 25.3 s, against 4.9 s for the 8 direct runs
  of the cell's states; with 8 jobs it took 5.7 s. A second `learn` makes
  0 runs. For this one cell the sweeps cost more than the direct runs;
  the sweeps are shared by every cell that uses the same device kinds.
- Stack check printed by `learn` (solved from the device tables, against
  the stack sweep, at Vds = VDD): every 2- and 3-stack of nmos_rvt and
  pmos_rvt, nfin 1 to 3, within 1.8%. DFFHQNx1 has 2-stacks only.
