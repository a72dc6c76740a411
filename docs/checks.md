# Checks of the split, the paths and the slope (S4.9, S4.7)

- S4.9, the split: `otis::verify` learns the sweeps of the chosen cells'
  models with each card copy where learn has not (`otis::learn::copies`),
  and runs each state of each chosen cell directly with the card and
  with each card copy; a mechanism's direct
  share is the difference of the two runs, against the surrogate's
  within max(10%, 1 pW) a state. It is a gate (it fails CI on a miss):
  `tests/gates.test` judges the 24 flip-flops, `tests/explain.test`
  DFFHQNx1_R, DFFLQNx1_L and DFFHQx4_SL, with planted points just past
  the limit and two planted patches (the card copies not used by learn,
  or not by the direct runs), which it catches.
- S4.9, the card copies themselves. The direct share uses the same copy
  as the surrogate's, so a copy made from the wrong card, or with more
  than the mechanism changed, passes the split's own comparison (issue
  30: copies of the SS card made from the TT card gave a gate-tunnelling
  part of -1156 pW at ss, and the split passed). So each copy is judged
  against the card it claims to be a copy of, from the two files as they
  are (`otis::kit::copy_check`): the same models of the same types; in
  each, the mechanism's flags and current densities 0, every other
  parameter the same as written, none added or left out; the same files
  read (a copy names the card's files by absolute path, so a card that
  reads a file by a relative path reads it from its copy too, issue 32);
  the same lines besides. `card_copy` runs it on each copy it makes
  (OTIS-39), and `otis::verify` again on each copy learn used, as a term
  of S4.9's verdict. A share, surrogate or direct, below -1 pW (S4.9's
  absolute term) fails S4.9 as well, and explain stops with OTIS-180 on
  a part below -1 pW: a mechanism's power is drawn, and the least part
  that predict gave over every state of the 99 cells at tt, ss and ff
  was +4.47 pW (gate tunnelling, DLLx1_R at tt; a script over predict's
  split, working tree of issues 30 to 33, 2026-12-18). Tests:
  `tests/explain.test` explain-card-7 to 9 (one difference planted at a
  time in a copy), s49-plant-3 (a share just past -1 pW, each side,
  each mechanism, surrogate and direct), s49-copies-1;
  `tests/corners.test` corners-fault-5 and 6 (the copies of the SS card
  made from the TT card, with and without card_copy's own check), and
  corners-ref-ss-split, which judges explain's split at ss against an
  independent reference run with copies of the SS card made by the test
  itself.
- Each path of every state of those three flops against a direct run
  with an ammeter on each terminal that predict counts (`tests/explain.test`
  case explain-direct-1, within max(10%, 1 pW) a path). That limit is
  the project's, not the specification's: S4.9's limit of a state
  applied to each path (`otis::verify::path_check`); explain-direct-4
  to 7 plant paths just past and just inside it, on each side and each
  term, and one path of ten past it while the rest pass. Over the 520
  paths of the three flops the worst error is -17.86 pW (DFFHQx4_SL,
  CLK=0 D=0 Q=1, the path of MM25), 0.13 of its limit (tt, working tree
  on commit 09d0ef2, 2026-12-17, `tclsh tests/explain.test`); the paths
  of DFFHQNx1_R agree within 0.05 pW (tt, 2026-12-17).
- explain's totals against the direct runs (`tests/explain.test`
  explain-sum-1 and 2): on all 24 states of the three flops, the sum of
  the paths and explain's total, VDD part and inputs part against the
  direct run's, within S4.1's limit; each mechanism against S4.9's
  direct share, within S4.9's limit; and every transistor of the
  netlist (read from the kit's `.cdl` in the test) in exactly one path.
  Subthreshold is not judged on its own: it is defined as the rest. That
  the inputs part is 0 where no input is high is S2.8's empty sum, in
  the surrogate and in the direct reading alike, so no run can
  contradict it and it is not tested as such; where every input is low
  the VDD part is judged instead against the direct power read at the
  low side (VSS's current and the inputs held low), `gates-28.zero` and
  `predict-power-2`.
- S4.7: learn prints each model's subthreshold slope, read from the
  1-fin off table's source current (the drain's also carries GIDL:
  read there, nmos_rvt's slope comes out near 251 mV/decade) at
  |Vds| = VDD - 0.1 V over 0.1 V of Vgs beyond off, beside "Leakage Current
  in Deep-Submicron CMOS Circuits", section 2.2 (about 60 mV/decade ideal, 80 to 120 typical).
  It is a comparison, not a pass mark. S4.9 checks it against an
  independent gate sweep (`decks/gate_sweep.sp`: source and body at
  0 V, gate swept in 1 mV steps) within 2 mV/decade; `tests/slope.test`
  plants a slope tilted past the bound on one model, and a patch that
  reads the drain current.

The measured figures of these checks (the S4.9 split over the 24
flip-flops, the slope of each model beside its gate sweep) are in
[figures.md](figures.md).

