# The stack gate

learn solves each swept stack from the device tables, as predict solves
the middle nodes of an off stack, and compares it with the sweep at
Vds = VDD (an off stack whose ends sit at the two rails): the current
within 3%, and each middle node's voltage within 0.75 mV, on every 2-
and 3-deep stack of each model, 1 and 15 fins (`otis::learn::stack_bound`
and the node bound beside it). Both bounds are the project's, not the
specification's. The node bound follows from the current's: at the
measured subthreshold slopes (59.96 to 61.53 mV/decade, see
[checks.md](checks.md)), a node 0.75 mV off changes the current of the
device above it by at most 2.9%.

Measured, tt (`otis::learn -stacks {1 2 3} -kinds kit`, 2026-12-17,
with the device tables mixed linearly beside their diagonal,
[measuring.md](measuring.md)): all 24 stacks pass; current worst -1.52%
(3 x pmos_slvt of 15 fins), middle node worst -0.389 mV (x2 of 3 x
pmos_slvt, 1 fin); before that mixing (commit 74697ad) the worst were
-1.92% and -0.491 mV. `tests/kinds.test` asserts
both bounds and plants, alone among the real stacks, a current 1% past
and 1% inside the bound on each side (kinds-stack-3) and a node at 1.01
and 0.99 of its bound on each side, on x1 of a 2-stack and x1 and x2 of
3-stacks, n and p (kinds-stack-8); past a bound only the planted stack
fails.

Only Vds = VDD is judged. At lower Vds the solution departs further;
`tests/kinds.test` case kinds-stack-9 solves the 28 points above 0 V of
the 24 stacks and prints them without judging them (tt, 2026-12-17):

| | current worst | node worst | past a bound at |
|---|---|---|---|
| 2-stacks | -2.30% (2 x pmos_rvt, 1 fin, 0.175 V) | -0.58 mV (2 x pmos_slvt, 15 fins, 0.175 V) | no point |
| 3-stacks | -2.43% (3 x pmos_rvt, 1 fin, 0.225 V) | -0.76 mV (3 x pmos_rvt, 1 fin, 25 mV) | 25 mV (the node, 0.76 mV against 0.75) |

Before the device tables were mixed linearly beside their diagonal the
2-stacks were worst at -22.5% (2 x pmos_rvt, 15 fins, 25 mV) and the
3-stacks at +27.7% (3 x nmos_slvt, 15 fins, 25 mV), past a bound at 25
and 75 mV and at every point from 25 mV to 0.4 V: the geometric mix
from the diagonal's gate and junction currents was the cause.

Which Vds the off stacks of the cells' states span was not measured
here; S4.1 holds on every state of the 99 built cells against the
direct runs ([figures.md](figures.md)), so where they meet such points
it does not show in a state's total. The scan flops' mux (two chains of
two devices between nodes a few mV apart) is where the old mixing
showed: in S4.9's split, not in S4.1 ([measuring.md](measuring.md)).
