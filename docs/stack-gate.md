# The stack gate

learn solves each swept stack from the device tables, as predict solves
the middle nodes of an off stack, and compares its current at Vds = VDD
with the sweep. Bound: 3% on every 2- and 3-deep stack of each model, 1
and 15 fins (`otis::learn::stack_bound`). Measured, tt
(`otis::learn -kinds kit`, 2026-12-17): all 24 within -0.45% to
-1.92% (the worst, 3 x pmos_slvt of 15 fins). `tests/kinds.test` asserts
the bound and plants a stack 1% past it on each side, alone among the
real ones, which must fail.

