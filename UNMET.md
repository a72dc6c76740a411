# UNMET

The one list of unmet figures and of items of the specification that are
not built yet. Each row cites the item of the specification. No release
is cut while this list holds a row.

## Commands (S1, S2)

| item | what is missing |
|---|---|
| S2.7 corners | `verify -unseen` draws from tt only (`::otis::verify::unseen_corners`); ss and ff join the draw with S5.2 |
| S2.4 `-states` | only `all` is built |
| S2.1 points of the user's own: learn at cold points | `otis::corner` accepts -55 to 150 C (S2.1), but learn stops with OTIS-95 at cold points. Scanned at 0.7 V in steps of 1 C from -10 C down to -55 C on DFFHQNx1 R, L and SL (their six models; a script, the working tree of issues 30 to 33 over commit 95cc3a2, 2026-12-18): with 7nm_TT.pm learn ran from -10 to -19 C and stopped at -20 C and at every temperature tried below it; with 7nm_SS.pm it ran to -14 C and stopped from -15 C; with 7nm_FF.pm it ran to -23 C and stopped from -24 C. Each stop names nmos_rvt: its 1-fin off table's source current, read for the subthreshold slope (S4.7) from which the stack gate's node bound follows, turns positive within 0.1 V beyond off (junction/GIDL current outweighs the channel's there). The first temperature that stops depends on VDD: scanned the same way from -5 C down to -30 C at 0.63 V and 0.77 V, 7nm_TT.pm at 0.63 V ran to -17 C and stopped from -18 C, 7nm_SS.pm at 0.63 V ran to -12 C and stopped from -13 C, 7nm_FF.pm at 0.77 V ran to -27 C and stopped from -28 C (nmos_rvt each time). Other VDDs were tried only at -55 and -40 C (0.5 to 0.9 V, an earlier run of 2026-12-18: learn stopped at each). Had learn gone on at -55 and -40 C, the stack gate missed there on the current too (up to -5.9%, 3 x pmos_rvt), and predict would leave those cells out. |
| S2.1 points of the user's own: VDD 0.9 V at 25 C | The stack gate misses on the 3-stacks of nmos_lvt, nmos_rvt and nmos_slvt (1 and 15 fins) at each card, on both bounds: current -3.07% to -3.41% (bound 3%), middle node 0.84 to 0.91 mV (bounds 0.786 to 0.794 mV); predict leaves out every cell with an nmos device of those models, that is every cell, and stops (OTIS-144). The same tables with the gate skipped (`compile` and `state_of`, a script, not the product) gave DFFHQNx1 R, L and SL within -0.20% of direct runs at each card, 0 misses of S4.1: the gate is tighter than S4.1 needs there; it stands (no bound is widened to pass). At 0.85 V 25 C and at 0.9 V 100 C it passes (2026-12-18). |
| S2.1 points of the user's own: write_lib and verify | At a name other than tt, ss and ff, write_lib and verify's fixed list stop with OTIS-141 before writing anything: the kit ships Liberty for TT, SS and FF only, and a library at another point (S5.2: the header of its card's corner with the point's own nom_voltage, nom_temperature, voltage_map and operating_conditions) is not built. learn, predict and explain run there. |

## Gates and figures (S4)

| item | what is missing |
|---|---|
| S4.4 | the clock gate's `clock_gating_integrated_cell` value and `clock_gate_*` pin attributes are not checked by the transient (Yosys's clockgate reads them, S4.3); the rest of S4.4 is built for all 99 built cells |
| S4.5 | whole design against a ngspice `.op` of the design's transistor netlist: not built |
| S4.3 with Debian's OpenSTA | Where `sta` is missing, `.ci/run` installs Debian 13's opensta 0~20191111gitc018cb2 (`sta -version` 2.0.17). It reads every Liberty OTIS writes with no message (thresholds are written since 2026-12-17), but its `report_power` weighs no leakage state: under every activity setting it reports each flop's `cell_leakage_power` (`tests/s43.test` s43-deb.c.0). S4.3 (c) fails with it: worst flop 8.29% off the sum of P(when) x value, d0.1 and d0.9 0.000% apart; s43-deb.c.1 is that case, under knownMiss. With Debian's sta first on PATH, 41 of the 70 cases of `tests/s43.test` passed (2026-12-17). With `sta` 3.1.0 of this machine they pass. |
| Benchmark: the session against a plain `.op` a state (issue 15) | `bench/side_by_side.tcl` (the 24 flip-flops at tt, commit 5fb90ef, 2026-12-17): the session from an empty deck cache took 10.55 s wall against the baseline's 1.55 s with one ngspice job each (6.81 times; 6.50 s against 0.68 s at 8 jobs, 9.50 times). Goal: less than the baseline's, not met. (Its other two goals are met in the same run: peak memory 140.2 MiB, at most 200; learn with the cache full 0.28 s, at most 1 s.) Of a cold learn's 8.7 s (one job, a profile of learn, 2026-12-17), its 36 ngspice runs took about 5.5 s (the fin check of 15 fin counts 0.56 s a model, the 1-fin sweep 0.26 s), reading their output about 1 s, keeping the tables 1.4 s. |
| S4.3 report_power to 1e-7 | The project's own bound, tighter than S4.3's 0.5%: report_power against the sum of P(when) x value within 1e-7 of the sum. The scan flops and the set/reset flop miss it by up to 1.8e-7 (`tests/s43_scan.tcl` s43s-c.1.1, under knownMiss, 2026-12-17): OpenSTA 3.1.0 adds in single precision; a copy of the sum rounded to single precision the same way agrees to 1e-9 (s43s-c.1.2, passes), and S4.3's 0.5% holds. |
| `.ci/run` tool checks | A version command that hangs is cut off by `timeout 60`, but no test plants one (it would add 60 s or more to the suite). With Debian's ngspice 44.2 only the OSDI load was checked; the suite was not run with it. The install of tcllib-critcl (tcllib's compiled sha256) where tclsh lacks it is not planted by a test (the stand-ins of `tests/kit.test` run this machine's tclsh, which has it). |

## Releases (S5)

| item | what is missing |
|---|---|
| S5.1 | first release (S1 to S4 at tt): not cut; the rows above stand |
| S5.2 | `otis::scale` (VDD and temperature fit, -40 to 125 C): not built. A library at a point off tt, ss and ff: not built (OTIS-141, above). The SS and FF cards: CI's fixed list at ss and at ff is the eight cells of S1 only (`tests/corners.test`, at each corner: S4.1, S2.8, S4.2, S4.9 with the card copies judged, S4.4, OpenSTA reading each Liberty written and Yosys mapping two flops onto it; and every state of DFFHQNx1_R against an independent reference at ss, at ff and at a cold point of the user's own), not the 99 built cells. |
| S5.3 | hidden (internal) power for the clock gate and the latches: not built |
