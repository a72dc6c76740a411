# The stack gate

learn solves each swept stack from the device tables, as predict solves
the middle nodes of an off stack, and compares it with the sweep at
Vds = VDD (an off stack whose ends sit at the two rails), on every 2-
and 3-deep stack of each model, 1 and 15 fins. Both bounds are the
project's, not the specification's:

- the stack current within 3% (`otis::learn::stack_bound`);
- each middle node within S x log10(1.03) of the sweep, where S is the
  subthreshold slope of the stack's model at the corner (S4.7, from its
  1-fin off table; `otis::learn::node_bound`). A middle node is the
  source of the device above it, whose subthreshold current moves by
  10^(dV / S) for a node dV off: the node's bound is the dV that moves
  that current by the current's bound. At tt (slopes 59.96 to 61.53
  mV/decade) that is 0.770 to 0.790 mV; at ss (75.22 to 76.91) 0.966 to
  0.987 mV. Up to 2026-12-18 the node bound was 0.75 mV at every point,
  the same rule worked out once from tt's slopes and rounded down: at a
  hot point it was tighter than the current's bound it stands for (the
  slope grows with kT/q), at a cold one looser.

## What a miss stops

A stack that misses either bound is a miss of its model (and length).
learn prints the verdict (OTIS-118) and, for each model missed, the
stacks, the point and the errors against their bounds (OTIS-142).
predict then leaves out every chosen cell with a device of a model that
the gate missed, or did not judge on a 2- and a 3-stack (a learn with
`-stacks {1}` sweeps none), and names each with the reason (OTIS-143;
`otis::left_out` holds them); where that is every chosen cell it stops
(OTIS-144). write_lib writes the cells predicted and prints a line for
each cell left out; `otis::verify` asked about a cell left out stops
with OTIS-64, naming why the cell is not in the Liberty; `otis::explain`
of such a cell stops with OTIS-145 (its paths and split rest on the same
stack solution). Up to
2026-12-18 the verdict was printed and nothing read it (issue 25):
at ss it printed "fail" (a middle node 0.787 mV off, against 0.75) and
the library was written from those stacks all the same.

`tests/kinds.test`:
- kinds-stack-1: every stack within its bounds at tt, each node bound
  equal to its model's slope (read from the table by the test) x
  log10(1.03); kinds-stack-1b the rule on given slopes, and a slope that
  is not a positive number an error;
- kinds-stack-3 and -8: a planted current 1.01 and 0.99 of the bound on
  each side, and a planted middle node 1.01 and 0.99 of its model's
  bound on each side (x1 of a 2-stack, x1 and x2 of 3-stacks, n and p),
  alone among the real stacks: past a bound only the planted stack
  fails;
- kinds-stack-5: no stack, an error or a node bound that is not a
  number, a node bound missing or not positive: OTIS-107;
- kinds-gate-1 to -5: three flops, one a flavour, at tt: with the gate
  passing all three are written; in a copy whose learn reads the
  pmos_slvt stacks' current 4% high (the current term alone) the SL
  flop alone is left out of predict and the Liberty, named with the
  stack and its current error, verify names why and explain refuses it
  (the other two are explained); in a copy whose
  learn reads the nmos_rvt stacks' middle nodes 1.2 mV high (the node
  term alone) the R flop alone; a learn with `-stacks {1}` leaves every
  cell out and predict stops; `gate_of` on planted checks.
- `tests/faults.test` faults-c: S4.6's fault (c), the stack factor
  dropped from predict, is caught first here (its stack solution is
  predict's: every stack's current 100% off), and predict stops.

## Measured

At tt (`tests/kinds.test`, `otis::learn -stacks {1 2 3} -kinds kit`,
the working tree of issue 25 over commit 2880991, 2026-12-18): all 24
stacks pass; current worst -1.52% (3 x pmos_slvt, 1 and 15 fins alike),
middle node worst -0.389 mV (x2 of 3 x pmos_slvt of 1 fin, bound 0.777
mV). Before the device tables were mixed linearly beside their diagonal
(commit 74697ad) the worst were -1.92% and -0.491 mV.

At ss (7nm_SS.pm, 0.63 V, 100 C; `tests/corners.test`, the cells of
S1, same tree and day): all 24 stacks pass; current worst -2.41% (3 x
pmos_slvt, 15 fins), middle node worst -0.787 mV (x2 of the same stack,
bound 0.987 mV); the 3-stacks' currents are 2.0% to 2.4% low and their
x2 nodes 0.67 to 0.79 mV off (learn's OTIS-116 lines of the same run).
The values the cells are judged on (S4.1 against the direct runs of the
same eight cells at ss) are within -0.83% to +0.65%
([figures.md](figures.md), section ss).

Only Vds = VDD is judged. At lower Vds the solution departs further;
`tests/kinds.test` case kinds-stack-9 solves the 28 points above 0 V of
the 24 stacks at tt and prints them without judging them:

| | current worst | node worst | past a bound at |
|---|---|---|---|
| 2-stacks | -2.28% (2 x pmos_rvt, 1 fin, 0.2 V) | -0.58 mV (2 x pmos_slvt, 1 fin, 0.175 V) | no point |
| 3-stacks | -2.39% (3 x pmos_rvt, 15 fins, 0.225 V) | -0.75 mV (3 x pmos_rvt, 1 fin, 25 mV) | no point |

(Same run. With the stack decks wired in series, up to 2026-12-18, the
3-stacks were worst at -2.43% and -0.76 mV, and the node at 25 mV was
past the fixed 0.75 mV; docs/measuring.md says why the sweeps moved.)

Before the device tables were mixed linearly beside their diagonal
(commit 0389cc5) the 2-stacks were worst at -22.5% (2 x pmos_rvt, 15
fins, 25 mV) and the 3-stacks at +27.7% (3 x nmos_slvt, 15 fins, 25
mV): the geometric mix from the diagonal's gate and junction currents
was the cause.

Which Vds the off stacks of the cells' states span was not measured
here; S4.1 holds on every state of the 99 built cells at tt, and of the
eight cells of S1 at ss, against the direct runs
([figures.md](figures.md)), so where they meet such points it does not
show in a state's total.

## Points of the user's own

`otis::learn -stacks {1 2 3}`, predict and S4.1 against direct runs
(`otis::verify::direct_all`) on DFFHQNx1 R, L and SL at 63 points, each
under a name of its own: the kit's three cards at 0.7 V from -55 to 150
C, and at 25 C and 100 C from 0.5 to 0.9 V (the working tree of issue 25
over commit 2880991, 2026-12-18, a script, not a test; 12.7 minutes at
two points at a time, OTIS_JOBS=2 each):

- the gate passed and every state of the three flops was within S4.1
  (960 states, 0 misses, worst -1.64%, FF at 150 C) at every card from
  -10 C to 150 C at 0.7 V (FF from -20 C), at 25 C from 0.5 to 0.85 V,
  and at 100 C from 0.5 to 0.9 V. The surrogate is low by about 0.15% at
  25 C, 0.5 to 0.6% at 100 C, 1.3 to 1.6% at 150 C. The tightest pass:
  7nm_SS.pm, 0.85 V, 25 C, current -2.87% and a node 0.767 mV against
  0.792;
- at 0.9 V and 25 C the gate missed at every card on the 3-stacks of
  the three nmos models, on both bounds (current -3.07% to -3.41%, node
  0.84 to 0.91 mV against 0.79): predict left every cell out and
  stopped (OTIS-144). The same tables with the gate skipped (a script
  calling predict's own procedures) were within -0.20% of the direct
  runs on all 24 states at each card: there the gate is tighter than
  S4.1 needs. It stands (UNMET.md);
- at -20 C and below with the TT and SS cards, and -40 C and below with
  FF (the temperatures of this grid; a scan in 1 C steps, below, finds
  the first that stops), learn stops with OTIS-95: the 1-fin nmos_rvt off table's source
  current, read for the slope, turns positive within 0.1 V beyond off
  (junction/GIDL current outweighs the channel's), so no node bound can
  be had (UNMET.md). At -55 C and -40 C the stack currents also missed
  their bound, by up to -5.9% (3 x pmos_rvt, measured before the
  slope-derived node bound, with the same current bound).

The cold limit scanned in steps of 1 C (`otis::learn -stacks {1 2 3}`
on DFFHQNx1 R, L and SL, each point under a name of its own; a script,
the working tree of issues 30 to 33 over commit 95cc3a2, 2026-12-18).
Each stop is OTIS-95 on nmos_rvt, and every temperature tried below the
first stop stopped too:

| card | VDD | tried | runs down to | stops from |
|---|---|---|---|---|
| 7nm_TT.pm | 0.7 V | -10 to -55 C | -19 C | -20 C |
| 7nm_SS.pm | 0.7 V | -10 to -55 C | -14 C | -15 C |
| 7nm_FF.pm | 0.7 V | -10 to -55 C | -23 C | -24 C |
| 7nm_TT.pm | 0.63 V | -5 to -30 C | -17 C | -18 C |
| 7nm_SS.pm | 0.63 V | -5 to -30 C | -12 C | -13 C |
| 7nm_FF.pm | 0.77 V | -5 to -30 C | -27 C | -28 C |
