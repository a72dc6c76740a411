# Fin count (S2.3)

Per model, learn runs a fin check: devices of 1 to 15 fins, both gate
values and both frames, on every 4th point of the table grid (15 x 15
points). Id, Is and Ig at every point, and Ib where the gate is at the
off rail (nmos 0, pmos VDD), are compared with n x the current of one
fin: departure = |I(n) - n I(1)| / max(|n I(1)|, n x 1e-15 A). Where
the worst departure is within the bound, 1e-4 (the project's, not the
specification's), the table of n fins is n x the 1-fin table; where it
is not (or for a fin count outside 1..15), learn sweeps that fin count
on the table grid (learn-fin-9 forces this path).

With the gate on, Ib (-(Id + Is + Ig)) is rounding beside the channel
current: a plain-source `.op` reads 0 A there (`tests/kinds.test`,
kinds-plain-3), and it departs from n x Ib(1 fin) by up to 14 in every
model (learn-fin-14), so it is not judged there.

`tests/learn.test` plants departures 1% past and 1% inside the bound on
one model's fin-check output while the other checks stay as run
(learn-fin-12: past it, that model alone sweeps each fin count), and
shows that a fin-check output that is garbled (a word for a number, a
row left out, a renamed column) or missing is an error (learn-fin-13).

Measured worst departure, tt (`otis::learn -stacks {1 2 3} -kinds kit`,
OTIS_JOBS=4, commit 74697ad, 2026-12-17), with the card: nmos_rvt
4.51e-6, nmos_lvt 5.02e-6, nmos_slvt 1.31e-5, pmos_rvt 3.31e-6,
pmos_lvt 3.75e-6, pmos_slvt 1.25e-5 (Ib at the off rail); with the card
copies up to 4.19e-5 (pmos_lvt, gate tunnelling off): every model is
scaled.
