# OTIS documentation

The [README](../README.md) at the repository root is the start: what OTIS
is, set-up, the commands, the cells and the headline figures. The files
here hold the method, one file a subject, and the figures in full; each
figure names the run that made it. The reference documents are cited by
title and section; they lie in the project's shared folder.

| file | subject |
|---|---|
| [measuring.md](measuring.md) | how leakage is measured: why every current is read at a terminal held at 0 V, the device, stack and direct decks and why they are written so, weakly driven nodes, nodes joined by a device that is on, the mixing beside a table's diagonal, `rshunt`, the direct reference |
| [bounds.md](bounds.md) | what bounds a run (S2.9): iteration counts, OTIS-NOCONV and OTIS-103, the watchdog, the transient deck, the tools' time-outs in the tests |
| [fins.md](fins.md) | the fin check (S2.3) and its measured departures |
| [stack-gate.md](stack-gate.md) | the stack gate of learn and its measured errors |
| [explain.md](explain.md) | reading `otis::explain` (S2.5): what it prints, two states of DFFHQNx1_R and how to read them, the latches and the clock gate, the scan and set/reset flops (forced loops, what the master follows), the `jss` probe |
| [checks.md](checks.md) | how the split, the paths and the slope are checked (S4.9, S4.7) |
| [flow.md](flow.md) | the latches, the clock gate, the scan and set/reset flops in Yosys and OpenSTA: what dfflibmap and clockgate map them to, how OpenSTA weighs their `when` strings (S4.3) |
| [figures.md](figures.md) | every figure with its run: per-cell S4.1, S2.8, S4.2 histograms, S4.4, learn's counts, S4.9, the slopes, S2.7, S4.3, the benchmark |
| [tools.md](tools.md) | tools and versions, what `.ci/run` installs and checks |
