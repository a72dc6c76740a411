# What bounds a run (S2.9)

- By count, in every template: Newton iterations (`itl1`, `itl2`: 100
  in the device decks, 1000 in the stack and cell decks, whose floating
  nodes converge slowly), one pass of each of ngspice's stepping methods
  (dynamic gmin, true gmin, source stepping), and the pseudo-transient
  operating point switched off (`optran 1 1 1 0 1n 0`: a step of 0). A
  point that cannot converge ends the sweep at once. Each sweep
  announces itself (`OTIS-SWEEP ...`); one that stops short prints
  `OTIS-NOCONV` with the point that did not converge (the sweep's
  vectors hold the points that converged; the failed point is the one
  after them) and quits with status 1. `otis::decks::run` then raises
  OTIS-103 naming the deck (its first line), the point and the folder
  holding the deck and its log; nothing is cached and no value is kept.
  `tests/cases/decks/noconv.sp` (no DC solution past vin = 0.55 V) must
  give that error at vin = 0.6 V, the first grid point past it; the same
  deck swept only to 0.5 V runs clean (learn-bound-1). Each sweeping
  template (`device.sp`, `stack.sp`, `gate_sweep.sp`, `cell_op.sp`) is
  run with a planted point that has no DC solution (a source
  v(z) = d/4 + v(z)^2, no real root once d > 1, placed by the test's own
  arithmetic on the grid) and must name that point (`tests/decks.test`,
  decks-noconv-*). Up to 2026-12-17, `device.sp` and `stack.sp` named
  the point before it (the last that converged), and the gate sweep's
  line lost its end at a semicolon (ngspice's `echo` ends a line at `;`
  and drops commas; decks-echo-1 guards every template).
- A deck whose card or OSDI model (a file it `.include`s or loads with
  `pre_osdi`) is missing, or named by a relative path, is OTIS-109,
  naming the deck and the file, before any run (the deck cache's key
  covers each such file's content, so the file is read first;
  `tests/decks.test` decks-inputs-4, `tests/learn.test` learn-run-3).
- `device.sp` sets each source voltage with `alter vvs dc = vsv` (the
  vector itself). Up to 2026-12-18 it wrote `$&vsv`, six significant
  digits, and at VDD 0.5, 0.55, 0.85 and 0.9 V (where VDD / 56 is not a
  short decimal) its own check of v(sn) found the source about 1e-8 V
  off and printed OTIS-NOCONV for a sweep that had converged: learn
  stopped with OTIS-103 at every card and temperature there.
- ngspice runs under coreutils `stdbuf -oL`, so that its log keeps its
  lines in order (its standard output was block-buffered, and the
  OTIS-SWEEP lines landed after the warnings they came before); without
  `stdbuf` on PATH a run is OTIS-102 (decks-tool-1).
- Behind that, a watchdog: each ngspice runs in a process group of its
  own (`setsid`), and a run still going after `::otis::decks::watchdog_s`
  seconds of wall time (600 by default; the runs here take seconds) is
  killed with its whole group and raises OTIS-103. The watchdog decides
  no value; it only turns a hung process into an error. A stand-in
  ngspice that sleeps, one whose child sleeps, one killed by SIGKILL,
  one exiting 3, and one writing nothing each end in OTIS-103
  (learn-bound-3 to 7).
- The transient decks of S4.4 (`decks/transient.sp` for the flip-flops,
  `decks/transient_level.sp` for the latches and the clock gate,
  `decks/transient_seq.sp` for the scan flops and the set/reset flop,
  with the same options): `itl1` 100 for its
  operating point and `itl4` 10 a time point, with `chgtol` 1e-18 C and a
  2 ps maximum step. ngspice's default `chgtol` (1e-14 C) is larger than
  every charge in these cells, so its step control never shortened a
  step; with it and a 5 ps maximum step 18 of the 24 flip-flops stopped
  with "Timestep too small" (measured, 2026-12-17; the template's
  comments give the counts for each setting tried). A run that stops
  still is OTIS-76, never a verdict (`tests/function.test` case 4.6
  plants the old settings).
- The tests run sta and yosys under coreutils `timeout` (TERM after
  600 s, KILL 10 s later: `tool_limit` and `tool_kill` in
  `tests/s43.test`); a run ended so, killed by a signal, or exiting
  non-zero fails the check (stand-ins in s43-t.1 to t.9).

