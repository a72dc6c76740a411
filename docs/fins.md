# Fin count (S2.3)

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

