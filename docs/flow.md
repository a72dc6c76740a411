# The latches, the clock gate, the scan and set/reset flops in Yosys and OpenSTA

How Yosys and OpenSTA use the Liberty OTIS writes for the cells beyond
the plain flip-flops. How to map a design and read OTIS's library after
the kit's is in the [README](../README.md), section "The Liberty in
Yosys and OpenSTA"; `tests/s43.test` (with `tests/s43_gating.tcl` and
`tests/s43_scan.tcl`) runs every check named here.

## Latches and the clock gate

Yosys 0.69 maps level latches and puts a clock gate in front of an
enable bank with the OTIS Liberty (`tests/cases/design/latches.v`: two
latches transparent while `clk` is high, two while it is low, and four
flops enabled by `en`; same script as above, with `clockgate` before
`dfflibmap`):

    synth -top latches -noabc
    abc -exe ./abc.sh
    opt -fast
    clockgate -liberty otis_tt.lib
    dfflibmap -liberty otis_tt.lib
    abc -exe ./abc.sh -liberty SIMPLE_RVT_TT.lib -liberty INVBUF_RVT_TT.lib

`clockgate` took the four `$_DFFE_PP_` and put ICGx1_R in front of them
(CLK on `clk`, ENA on `en`, SE tied low, GCLK on the four flops' CLK
only); `dfflibmap` put `$_DLATCH_P_` on DHLx1 and `$_DLATCH_N_` on
DLLx1, the smallest of each sense (2026-12-17; `tests/s43_gating.tcl`,
s43g-b.*). Written as `latch_negedge_precontrol`, the clock gate is not
used for a rising-edge bank; Yosys takes it by its `clock_gate_*` pins.

What OpenSTA 3.1.0 does with the clock gate's and the latches' `when`
strings (read with `sta::set_debug power 2` and `get_property PIN
activity`, 2026-12-17):

- each `when` is weighed with its pins taken as independent, as for the
  flops; a latch's Q gets P(D), for both senses;
- GCLK gets P(CLK) x P(ENA) (0.05 with the data duty 0.1, 0.45 with
  0.9); SE plays no part. That comes from the `clock_gate_*` pin
  attributes alone: without `clock_gate_out_pin` GCLK gets the default
  input duty 0.5, and `function` in place of `state_function` changes no
  number;
- with the statetable's internal node IQ in the `when` strings in place
  of GCLK, state pairs that differ only in IQ got the same weight, and
  under `-global 0` an IQ state weighed 0.5: OpenSTA does not follow IQ.
  So OTIS writes GCLK, as the kit does.

`report_power` then equals the sum of P(when) x value worked out in the
test from the same activities within 0.00001%, for the latches, the
clock gate and the gated flops, under seven settings, two of which move
each of them by more than S4.3's 0.5% (s43g-c.*). That sum is OpenSTA's
model, not the cell's: taking GCLK independent of CLK puts weight on
`!CLK * GCLK`, which is never written, and OpenSTA fills it with
`cell_leakage_power`. Against a reference that holds the latch at
P(ENA), ICGx1_R's figure was 0.27% to 0.54% low under the data duties
0.1, 0.9 and 1, and 1.5% and 5.5% high under `-global 0.5` and `-global
1`; without GCLK in the `!CLK` states it was exact under `-global` and
0.4% to 2.1% low under the data duties. No choice of
`when` strings is exact under both; the GCLK strings are the closer
under data duties. For the latches, writing the transparent states
without Q (`CLK * D`, `CLK * !D` for DHL) would make OpenSTA's weights
exact under its own model (a change of at most 0.31% on DHLx1_R); OTIS
keeps Q, as the kit's shipped Liberty does, so that S4.2 compares the
same `when` strings.

## Scan and set/reset flops

Measured with `tclsh tests/s43.test -match 's43s-*'` (sta 3.1.0, yosys
0.69, 2026-12-17). dfflibmap never picks a scan flop (each input pin of
a cell it picks must be a clock, data, clear or preset), so the small
design `tests/cases/design/scan_sr.v` instantiates SDFHx1 and SDFLx1 by
name. dfflibmap maps `$_DFFSR_PNN_` onto DFFASRHQNx1 (SETN as the set,
RESETN as the reset, an inverter after QN) and reads no
`clear_preset_var1/2`: it writes the same netlist with them H/L, L/H,
X/X or absent. For a flop whose set wins, Yosys's proc gates the reset
off while the set is low (RESETN = rn | !sn, a NAND2), so the cell never
sees both active. A flop with an asynchronous reset alone lands on the
same cell with SETN tied high.

OpenSTA weighs each five-pin `when` string as a product of independent
pin probabilities, with QN's taken as 1 - P(next_state): for a scan flop
P(next_state) = P(D)(1 - P(SE)) + P(SI)P(SE); for the set/reset flop it
is P(D), as it leaves clear and preset out. The probability of the 12
pin states the set/reset flop cannot reach goes to `cell_leakage_power`.
report_power matched the sum of P(when) x value computed from the same
activities within 1.8e-5 % on SDFHx1, SDFLx1 and DFFASRHQNx1 under eight
activity settings (S4.3's tolerance is 0.5%); the rest is OpenSTA's
single-precision arithmetic, which a copy of the sum rounded the same
way reproduces to 1e-9 (s43s-c.1.2). The project's own bound of 1e-7,
met by the latches and the clock gate, is missed by 1.8e-7 there
(s43s-c.1.1, a known miss, UNMET.md).

