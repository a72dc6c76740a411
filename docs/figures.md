# Figures

The README gives the headline figures; here they are in full. The fin
check's and the stack gate's measured figures are in [fins.md](fins.md)
and [stack-gate.md](stack-gate.md), the two explain outputs and the
`jss` probe in [explain.md](explain.md).

## Every built cell at tt (99 cells)

Every figure of this section comes from `TCLLIBPATH=$PWD tclsh
examples/built_tt.tcl` (the 24 flip-flops, 24 scan flops, 3 set/reset
flops, 18 latches and 30 clock gates that CI builds) run in a clean
clone of commit 0389cc5 with an empty run folder and deck cache, corner
tt (7nm_TT.pm, 0.7 V, 25 C), ngspice 45 with the KLU solver for the
direct runs, `OTIS_JOBS=6`, on 2026-12-17: 8 min 45 s of wall time, 1.25
GB peak memory (`/usr/bin/time -v`); learn 60 ngspice runs in 20.9 s.
Errors are (surrogate - reference) / reference.

| class | flavour | states | worst S4.1 error (state) | S4.2 median \|error\| |
|---|---|---|---|---|
| DFFHQN | R | 24 | -0.11% (DFFHQNx1_R, CLK D !QN) | 27.3% |
| DFFHQN | L | 24 | -0.13% (DFFHQNx1_L, CLK D !QN) | 32.6% |
| DFFHQN | SL | 24 | -0.17% (DFFHQNx1_SL, CLK D !QN) | 32.2% |
| DFFHQ | R | 8 | -0.03% (DFFHQx4_R, CLK D Q) | 27.3% |
| DFFHQ | L | 8 | -0.06% (DFFHQx4_L, CLK D Q) | 32.7% |
| DFFHQ | SL | 8 | -0.10% (DFFHQx4_SL, CLK D Q) | 32.3% |
| DFFLQN | R | 24 | -0.13% (DFFLQNx1_R, !CLK D !QN) | 27.3% |
| DFFLQN | L | 24 | -0.13% (DFFLQNx1_L, !CLK D !QN) | 32.6% |
| DFFLQN | SL | 24 | -0.16% (DFFLQNx1_SL, !CLK D !QN) | 32.2% |
| DFFLQ | R | 8 | -0.05% (DFFLQx4_R, !CLK D Q) | 27.3% |
| DFFLQ | L | 8 | -0.06% (DFFLQx4_L, !CLK D Q) | 32.7% |
| DFFLQ | SL | 8 | -0.09% (DFFLQx4_SL, !CLK D Q) | 32.3% |
| SDFH | R | 128 | +0.55% (SDFHx1_R, !CLK D !SE SI !QN) | 26.8% |
| SDFH | L | 128 | +0.63% (SDFHx1_L, !CLK D !SE SI !QN) | 32.2% |
| SDFH | SL | 128 | +0.64% (SDFHx1_SL, !CLK D !SE SI !QN) | 31.8% |
| SDFL | R | 128 | +0.50% (SDFLx1_R, CLK D !SE SI !QN) | 27.1% |
| SDFL | L | 128 | +0.58% (SDFLx1_L, CLK D !SE SI !QN) | 32.4% |
| SDFL | SL | 128 | +0.59% (SDFLx1_SL, CLK D !SE SI !QN) | 32.0% |
| DFFASRHQN | R | 20 | +0.32% (DFFASRHQNx1_R, !CLK !D !RESETN !SETN !QN) | 26.5% |
| DFFASRHQN | L | 20 | -0.20% (DFFASRHQNx1_L, !CLK D RESETN !SETN !QN) | 32.9% |
| DFFASRHQN | SL | 20 | -0.20% (DFFASRHQNx1_SL, !CLK D RESETN !SETN !QN) | 32.5% |
| DHL | R | 18 | -0.12% (DHLx1_R, !CLK D Q) | 27.5% |
| DHL | L | 18 | -0.14% (DHLx1_L, !CLK D Q) | 32.7% |
| DHL | SL | 18 | -0.19% (DHLx1_SL, !CLK D Q) | 32.3% |
| DLL | R | 18 | -0.12% (DLLx1_R, CLK D Q) | 27.5% |
| DLL | L | 18 | -0.14% (DLLx1_L, CLK D Q) | 32.7% |
| DLL | SL | 18 | -0.20% (DLLx1_SL, CLK D Q) | 32.3% |
| ICG | R | 120 | -0.08% (ICGx1_R, CLK !ENA !SE !GCLK) | 26.6% |
| ICG | L | 120 | -0.11% (ICGx2p67DC_L, !CLK !ENA !SE !GCLK) | 31.5% |
| ICG | SL | 120 | -0.16% (ICGx2p67DC_SL, CLK ENA SE !GCLK) | 31.0% |

- S4.1: 1488 states, 0 misses; worst by flavour R +0.55% (SDFHx1_R,
  !CLK D !SE SI !QN), L +0.63% (SDFHx1_L, the same state), SL +0.64%
  (SDFHx1_SL, the same state); limit max(5%, 1 pW) a point: pass. The
  worst of the scan flops lie where the master follows D while SI is
  high and SE low: the mux nodes between the two chains.
- S2.8: worst VDD-part error +133.5 pW, inputs part +0.019 pW: pass.
- S4.2: median |error| 26.8% (R), 32.0% (L), 31.6% (SL), 29.5% over
  all; limit 40%: pass. Every state is below the shipped value (the
  direct values lie at 0.593 to 0.786 of the shipped ones,
  `tests/gates.test` gates-41.values); 19 states lie 40% to 60% below
  (12 L, 7 SL), the rest 20% to 40%.
- S4.4: 99 of 99 cells agree with a transient run; the scan flops and
  the set/reset flop by the vector check of `decks/transient_seq.sp`
  (86 vectors: scan select at both values of SE with D unlike SI, clear
  and preset at both clock levels and across an active edge, both
  active, released one at a time).
- S4.9, explain's split: 2976 points, 0 misses of max(10%, 1 pW) a
  state; worst gate tunnelling +0.460 pW, junction/GIDL +1.141 pW. The
  slopes as in the section below.
- Stack gate at Vds = VDD: 24 stacks, worst current -1.52% (3 x
  pmos_slvt), worst middle node -0.389 mV: pass.
- Retries at reltol 1e-3 (OTIS-152, [measuring.md](measuring.md)): the
  five DC clock gates of R in !CLK !ENA !SE !GCLK, as before; 7 states of
  DFFASRHQNx1_R with RESETN or SETN low that did not converge at 1e-4;
  and two scan flop states that converged in the other stable state
  (SDFHx1_R, !CLK !D SE !SI QN, and SDFLx1_R, CLK !D SE !SI QN, each with
  a card copy of S4.9).
- The S1 session (`TCLLIBPATH=$PWD tclsh examples/otis_tt.tcl`, the same
  clone and run folder, 8.9 s): all eight names built (DFFASRHQNx1_R in
  place of ASYNC_DFFHx1_R, OTIS-33); `otis::verify -unseen 40` (seed 1)
  drew 40 of the 1488 points, worst +0.32% (SDFHx1_SL, !CLK D !SE !SI
  QN), 0 misses: pass.

The classes built before keep the worst S4.1 error and the S4.2 median
of each flavour of the section below to the printed digit, through the
predict changes of this issue (nodes joined by a device that is on, the
blend beside a table's diagonal); the S4.1, S2.8 and S4.2 lines of that
section are of those 72 cells alone.

## ss: CI's check off tt (the eight cells of S1)

Every other figure here is at tt. `tests/corners.test` runs the whole
session at the specification's corner ss (7nm_SS.pm, 0.63 V, 100 C:
the card, the VDD and the temperature each differ from tt's) on the
eight cells of S1 (DFFASRHQNx1_R in place of ASYNC_DFFHx1), 100 states;
the figures below are that file's, in `tclsh tests/all.tcl` on the
working tree of issues 22 to 26 over commit 2880991, empty deck cache,
`OTIS_JOBS=5`, 2026-12-18. Errors are (surrogate - reference) /
reference.

- learn: 21 device kinds of 6 models, 39 decks, 11.6 s; the stack gate
  passes (current worst -2.41%, node -0.787 mV against 0.987 mV,
  [stack-gate.md](stack-gate.md)); the card copies of S4.9, 28 decks.
- S4.1: 100 states, 0 misses; worst -0.83% (DLLx1_SL, CLK D !Q); by
  flavour R +0.65% (SDFHx1_R, !CLK D !SE SI QN; 86 states), L -0.18%
  (DFFLQNx1_L, !CLK !D QN), SL -0.83%: pass.
- S2.8: worst VDD-part error -777.8 pW (within 5% of its state), inputs
  part +0.004 pW: pass. The two reads of a direct run (at the VDD side
  and at the VSS side) differ by at most 100.3 pW, 0.14% of a state.
- S4.2 against the kit's SS Liberty (`asap7sc7p5t_SEQ_*VT_SS_nldm_220123`):
  median |error| R 23.7%, L 25.0%, SL 25.2%, all 24.1%: pass (limit
  40%); at tt, over the 99 cells, R 26.8%, L 32.0%, SL 31.6%
  (section above).
- S4.9: 200 points, worst gate tunnelling -0.167 pW, junction/GIDL
  +0.391 pW, 0 misses; slopes 75.22 (pmos_rvt) to 76.91 (pmos_slvt)
  mV/decade, each within 0.021 mV/decade of the gate sweep: pass. Since
  issue 30 the card copies themselves are judged too (each the SS card
  with its mechanism's parameters 0 and the rest the same: 8 models,
  1064 and 1072 parameters compared), and no share is below -1 pW (the
  working tree of issues 30 to 33, the same figures, 2026-12-18).
- S4.4: the eight cells' functions agree with transient runs at ss:
  pass.
- Planted, each in a copy, on DFFHQNx1_R at ss (tests/corners.test
  corners-fault-*): learn's decks at 25 C whatever the corner, S4.1
  worst -96.7%, 8 of 8 states missed; learn's decks with 7nm_TT.pm where
  the corner names 7nm_SS.pm, +48.9%, 8 of 8; the direct reference at
  0.7 V whatever the corner, -15.3%, 8 of 8. None of the three changes a
  value at tt, where every other test file runs.

## ff: CI's check at the corner ff (the eight cells of S1)

`tests/corners.test` runs the same session at ff (7nm_FF.pm, 0.77 V,
0 C) on the same eight cells, 100 states (issue 31). Figures of
`tclsh tests/corners.test -match "corners-ss-* corners-ff-* ..."` on the
working tree of issues 30 to 33 over commit 95cc3a2, empty deck cache,
`OTIS_JOBS=4`, 2026-12-18:

- learn: 21 device kinds of 6 models, 36 decks, 8.3 s; the stack gate
  passes (current worst -2.40%, node +0.584 mV against 0.725 mV); the
  card copies of S4.9, 24 decks.
- S4.1: 100 states, 0 misses; worst +0.56% (DFFASRHQNx1_R, !CLK D
  !RESETN !SETN !QN); by flavour R +0.56% (86 states), L -0.10%
  (DFFLQNx1_L, !CLK D !QN), SL -0.13% (DLLx1_SL, CLK !D !Q): pass.
- S2.8: worst VDD-part error -9.083 pW, inputs part -0.007 pW: pass.
  The two reads of a direct run differ by at most 1.347 pW, 0.29% of a
  state.
- S4.2 against the kit's FF Liberty (`asap7sc7p5t_SEQ_*VT_FF_nldm_220123`):
  median |error| R 19.8%, L 35.9%, SL 36.6%, all 20.0%: pass (limit
  40%).
- S4.9: 200 points, worst gate tunnelling -0.243 pW, junction/GIDL
  +0.819 pW, 0 misses, no share below -1 pW; both card copies are the FF
  card with their mechanism off (1065 and 1073 parameters compared);
  slopes 54.66 (pmos_rvt) to 56.44 (nmos_slvt) mV/decade, worst against
  the gate sweep -0.522 mV/decade (nmos_rvt): pass.
- S4.4: the eight cells' functions agree with transient runs at ff:
  pass.
- S4.3 at ss and at ff: OpenSTA 3.1.0 reads each of the 12 Liberty files
  written at each corner (merged, one a flavour, one a cell) with no
  message; Yosys maps tests/cases/design/two_flops.v onto the R Liberty
  written at each (both flops on DFFHQNx1_R).
- Against the independent reference (`tests/cases/corners/reference.tcl`:
  its own decks, the state written by a transient, then `.op` read at
  each rail; no code of the project), every state of DFFHQNx1_R, the
  full `tclsh tests/corners.test`, `OTIS_JOBS=3`, 2026-12-18: at ss worst
  -3.28 pW (-0.13%), explain's split at ss (the reference with the SS
  card less the reference with the test's own copy of it) gate
  tunnelling +0.057 pW, junction/GIDL +0.136 pW; at ff -0.045 pW
  (-0.05%); at the cold point of the user's own (7nm_FF.pm, 0.7 V,
  -10 C) -0.019 pW (-0.03%). The reference took 0.5 to 1.4 s a state.
- Planted at ff (corners-fault-4): every deck rendered at 27 C where the
  corner says 0 C. S4.1 against the project's own direct runs passes
  under it (worst -0.1%: both sides moved); against the reference 8 of 8
  states miss, worst +181.8%. Planted at ss (corners-fault-5 and 6): the
  SS card's copies made from the TT card stop explain and S4.9 with
  OTIS-39; with card_copy's own check taken out too, S4.9's split still
  passes against its own direct runs (0 misses) but S4.9 fails on the
  two copies and on 16 shares below -1 pW, and explain stops with
  OTIS-180 (gate tunnelling -1156.0 pW of 2806.5 pW).
- Direct runs at 0 C: 91 decks of the card or its copies did not
  converge at reltol 1e-4 and ran again at 1e-3 (OTIS-152); two of
  DFFASRHQNx1_R with the junction/GIDL copy converged only once the
  retry started from the held rails ([measuring.md](measuring.md)).

The cases of issues 22 to 24 (`.ci/run` runs them after the tests):
c-corner-names 0 failed of 19 calls; c-card-edit 147.05 pW with the card
as shipped (expected 146.9) and 101.00 pW after nmos_rvt's phig is
changed in place (expected 100.8); c-off-tt, DFFHQNx1_R at 7nm_TT.pm,
0.7 V, 100 C and at 7nm_SS.pm, 0.63 V, 100 C, every state within -0.14%
of the values made outside the project (working tree over 2880991,
2026-12-18).

## The 72 cells at tt (before the scan and set/reset flops)

Every figure of this section comes from `TCLLIBPATH=$PWD tclsh
examples/built_tt.tcl` (the 24 flip-flops, 18 latches and 30 clock
gates that CI builds) run in a clean clone of commit 64a66d4 with an
empty run folder and deck cache, corner tt (7nm_TT.pm, 0.7 V, 25 C),
ngspice 45 with the KLU solver for the direct runs, `OTIS_JOBS=8`, on
2026-12-17: 4 min 34 s of wall time; learn 60 ngspice runs in 19.4 s.
Errors are (surrogate - reference) / reference.

| class | flavour | states | worst S4.1 error (state) | S4.2 median \|error\| |
|---|---|---|---|---|
| DFFHQN | R | 24 | -0.11% (DFFHQNx1_R, CLK D !QN) | 27.3% |
| DFFHQN | L | 24 | -0.13% (DFFHQNx1_L, CLK D !QN) | 32.6% |
| DFFHQN | SL | 24 | -0.17% (DFFHQNx1_SL, CLK D !QN) | 32.2% |
| DFFHQ | R | 8 | -0.03% (DFFHQx4_R, CLK D Q) | 27.3% |
| DFFHQ | L | 8 | -0.06% (DFFHQx4_L, CLK D Q) | 32.7% |
| DFFHQ | SL | 8 | -0.10% (DFFHQx4_SL, CLK D Q) | 32.3% |
| DFFLQN | R | 24 | -0.13% (DFFLQNx1_R, !CLK D !QN) | 27.3% |
| DFFLQN | L | 24 | -0.13% (DFFLQNx1_L, !CLK D !QN) | 32.6% |
| DFFLQN | SL | 24 | -0.16% (DFFLQNx1_SL, !CLK D !QN) | 32.2% |
| DFFLQ | R | 8 | -0.05% (DFFLQx4_R, !CLK D Q) | 27.3% |
| DFFLQ | L | 8 | -0.06% (DFFLQx4_L, !CLK D Q) | 32.7% |
| DFFLQ | SL | 8 | -0.09% (DFFLQx4_SL, !CLK D Q) | 32.3% |
| DHL | R | 18 | -0.12% (DHLx1_R, !CLK D Q) | 27.5% |
| DHL | L | 18 | -0.14% (DHLx1_L, !CLK D Q) | 32.7% |
| DHL | SL | 18 | -0.19% (DHLx1_SL, !CLK D Q) | 32.3% |
| DLL | R | 18 | -0.12% (DLLx1_R, CLK D Q) | 27.5% |
| DLL | L | 18 | -0.14% (DLLx1_L, CLK D Q) | 32.7% |
| DLL | SL | 18 | -0.20% (DLLx1_SL, CLK D Q) | 32.3% |
| ICG | R | 120 | -0.08% (ICGx1_R, CLK !ENA !SE !GCLK) | 26.6% |
| ICG | L | 120 | -0.11% (ICGx2p67DC_L, !CLK !ENA !SE !GCLK) | 31.5% |
| ICG | SL | 120 | -0.16% (ICGx2p67DC_SL, CLK ENA SE !GCLK) | 31.0% |

- S4.1: 660 states, 0 misses; worst by flavour R -0.13% (DFFLQNx1_R,
  !CLK D !QN), L -0.14% (DLLx1_L, CLK D Q), SL -0.20% (DLLx1_SL, CLK D
  Q); limit max(5%, 1 pW) a point: pass.
- S2.8: worst VDD-part error +99.2 pW (ICGx8DC_SL, !CLK ENA !SE !GCLK:
  +0.15% of its part), inputs part +0.019 pW: pass.
- S4.2: median |error| 26.8% (R), 31.9% (L), 31.5% (SL), 29.6% over all;
  limit 40%: pass. Every state is below the shipped value (the direct
  values lie at 0.598 to 0.772 of the shipped ones, `tests/gates.test`
  gates-41.values).
- S4.4: 72 of 72 cells agree with a transient run: the flip-flops at
  their clock edges, each latch transparent on its level and holding on
  the other, each clock gate passing CLK only where ENA or SE was high
  before the rising edge, with no change of GCLK across the 19 input
  changes that keep its Liberty value (`decks/transient_level.sp`).
- S4.9, explain's split: 1320 points, 0 misses of max(10%, 1 pW) a
  state; worst gate tunnelling +0.460 pW, junction/GIDL +1.141 pW. The
  slopes as in the section below (the tables and the sweeps did not
  change).
- Stack gate at Vds = VDD: 24 stacks, worst current -1.92% (3 x
  pmos_slvt), worst middle node -0.491 mV: pass.
- Retries: the direct runs of the five DC clock gates of R in the state
  !CLK !ENA !SE !GCLK did not converge at reltol 1e-4 (read at VDD, read
  at VSS, and with the card copies of S4.9); each ran again at 1e-3
  (OTIS-152; [measuring.md](measuring.md)).

The direct runs of this run use the KLU solver; the section below was
made with Sparse, before it, and its figures are of that run. Where the
two are printed alike they differ a little: the worst S4.1 error of the
R flip-flops is -0.13% here (DFFLQNx1_R, !CLK D !QN), -0.11% there
(DFFLQNx2_R, !CLK D !QN); the flip-flop classes' S4.2 medians are those
of the Sparse run to the printed digit (27.3%, 32.6%, 32.2% for
DFFHQN).

## The 24 flip-flops at tt (before the latches and clock gates, and before KLU)

Unless a line names another run, every figure below comes from
`TCLLIBPATH=$PWD tclsh examples/flops_tt.tcl` (the 24 flip-flops; the
`otis::learn` and `otis::verify` output) with an empty run folder and
deck cache, corner tt (7nm_TT.pm, 0.7 V, 25 C), ngspice 45,
`OTIS_JOBS=8`, run on 2026-12-17 with the code of commit 7eafb05 (2 min
17 s of wall time), and run again from a clean clone of commit 7a2da03
(2026-12-17, 2 min 17 s; learn 60 runs in 19.4 s), which printed the
same figures: each cell's worst S4.1 error below, the S2.8, S4.2, S4.9
and slope figures, to their printed digits. Parts (S2.8): VDD's and the inputs' held high.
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
  bound; the stack gate passes on 24 stacks at Vds = VDD, worst -1.92%
  on the current and -0.49 mV on a middle node (that figure from
  [stack-gate.md](stack-gate.md)'s run).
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
  `clocked_on`, and `report_power` by one flop of each class. synth
  runs with `-noabc`, and abc through a wrapper (`abc -exe`: one
  `yosys-abc` process a call, no pipe dialogue), so that the map ends
  whatever TERM and TMPDIR are (s43-y.1 to 3). The two activity
  settings d0.1 and d0.9 give totals 0.264% apart, in sta and in the
  independent sum alike (s43-c.2, `tclsh tests/s43.test`, 2026-12-17,
  commit 09d0ef2 with the changes that became 5e2fd59).

## Benchmark

The session against the fastest honest way to get the same numbers, side
by side in one run (`OTIS_RUN_DIR=<a warm run folder> TCLLIBPATH=$PWD
tclsh bench/side_by_side.tcl`, the 24 flip-flops at tt, 192 states,
commit 5fb90ef, 2026-12-17, 8 processors, no other work running; a
benchmark, not a test). Each row is a process of its own under
`/usr/bin/time -v` (wall time; the peak resident memory of the largest
single process of its tree):

| jobs | | ngspice runs | wall s | peak MiB | learn s | predict s |
|---|---|---|---|---|---|---|
| 1 | a. session, empty deck cache | 36 | 10.55 | 140.2 | 8.99 | 0.061 |
| 1 | b. session, the cache full | 0 | 1.85 | 138.5 | 0.28 | 0.061 |
| 1 | c. baseline, a plain `.op` of every state | 24 | 1.55 | 45.7 | - | - |
| 8 | a. session, empty deck cache | 36 | 6.50 | 140.1 | 4.92 | 0.065 |
| 8 | b. session, the cache full | 0 | 1.80 | 138.5 | 0.26 | 0.062 |
| 8 | c. baseline | 24 | 0.68 | 45.7 | - | - |

- Ratios, session / baseline: wall 6.81 (one job), 9.50 (8 jobs); peak
  memory 3.1; with the cache full, wall 1.19 and 2.63.
- Issue 15's goals: the session from an empty cache in less wall time
  than the baseline with one job each: not met (6.81; UNMET.md); its
  peak memory at most 200 MiB: met (140.2 MiB); learn with the cache
  full at most 1 s: met (0.28 s). The same bench on commit fd21acc,
  before a learned table was read back fresh (below), gave 335.6 MiB,
  and 9.92 s against 1.26 s (7.87 times).
- The baseline (`bench/baseline.tcl`, its header has every measurement
  behind its choices): one deck a cell, one instance of the kit's
  subckt a state with its own VDD and input sources and `.nodeset`s
  from predict's logic solve (floating nodes at 0 V: at VDD/2, 8 of the
  192 states, all SL, settled in their other stable state), ngspice's
  default tolerances, KLU, its own thin runner; in `tclsh
  bench/baseline.tcl`'s own run (medians of 3, 2026-12-17) 1.254 s at
  one job and 0.610 s at 8, against 2.598 s and 0.798 s for one `.op` a
  state in a process of its own. It checks every state against
  `otis::verify`'s direct runs within max(5%, 1 pW): worst -0.74%
  (DFFHQNx1_R, !CLK !D QN), 0.148 of its limit. Of its 1.25 s, 0.38 to
  0.41 s is the tclsh with `package require otis`, the corner and the
  cells.
- What issue 15 changed in the session so far: learn sweeps with the
  card alone (36 decks; the card copies of explain's split come when
  explain or S4.9 asks, `otis::learn::copies`), the deck cache's keys
  are hashed by tcllib's compiled sha256, and `otis::cells` no longer
  keeps the kit's extracted netlists as lines. Measured with the same
  24 cells, one job, empty cache (2026-12-17): learn 25.4 s and 60
  decks before, 8.7 s and 36 after; peak memory 988 MiB before, 292 MiB
  after learn (the tables; 31 MiB after `otis::cells`, 154 MiB before),
  and about 100 MiB once a table just kept is read back from its binary
  copy (the save text that writing it left with each of its numbers had
  stayed for the table's life).
  A profile of the 8.7 s learn: 5.5 s in the 36 ngspice runs (the fin
  check of 15 fin counts 0.56 s a model, the 1-fin sweep 0.26 s), about
  1 s reading their output, 1.4 s keeping the tables (the save text of
  each, and of each fin count scaled from 1 fin), 0.7 s the fin check's
  departures.

The section this replaces compared the session with OTIS's own direct
runs (two reads and a DC sweep a state, about 0.26 s each: 50.0 s for
the 192 states against the session's 41.2 s with 60 decks, commit
7eafb05), about ten times slower than the baseline above; that
comparison flattered the surrogate.
