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

Measured, tt (`otis::learn -stacks {1 2 3} -kinds kit`, OTIS_JOBS=4,
commit 74697ad, 2026-12-17): all 24 stacks pass; current -0.45% to
-1.92% (the worst, 3 x pmos_slvt of 15 fins), middle nodes +0.119 mV to
-0.491 mV (the worst, x2 of 3 x pmos_slvt). `tests/kinds.test` asserts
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
| 2-stacks | -22.5% (2 x pmos_rvt, 15 fins, 25 mV) | -2.73 mV | 25 and 75 mV |
| 3-stacks | +27.7% (3 x nmos_slvt, 15 fins, 25 mV) | -9.11 mV (3 x pmos_slvt, 25 mV) | every point from 25 mV to 0.4 V |

Which Vds the off stacks of the flip-flops' states span was not
measured here; S4.1 holds on every state of the 24 flip-flops against
the direct runs (worst -0.17%, [figures.md](figures.md)), so where
they meet such points it does not show in a state's total. A cell class
whose states put a stack across a small Vds (a latch's pass device with
both ends near one rail, say) would meet these errors: that is to be
measured when such a class is built.
