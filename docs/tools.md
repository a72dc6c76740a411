# Tools and versions

The figures in the README and in `docs/` were made with ngspice-45, OpenSTA 3.1.0
(`sta -version`) and Yosys 0.69+post (git sha1 v0.69), on Debian 13 with
tclsh 8.6.16. `bash .ci/run` prints each tool's version before the
tests. Where a tool is not on PATH it installs the Debian 13 package:
ngspice 44.2+ds-1, opensta 0~20191111gitc018cb2+dfsg-1.1 (`sta -version`
2.0.17) or yosys 0.52-2. It then checks that ngspice loads the kit's
`bsimcmg.osdi`, and stops with a message naming the ngspice version if
it does not. It also installs tcllib-critcl (Debian 13: 2.0+dfsg-4),
tcllib's compiled accelerators, where tclsh lacks them: tcllib's
`sha256` loads them by itself, and the sha256 of each deck's text (a
part of its key in the deck cache) then takes about 0.07 ms a deck instead of 21 ms
(`time {sha2::sha256 -hex $text}` on a 6 kB text, 2026-12-17). The keys
are the same either way. A key also covers the content of each file the
deck reads (its card and, to any depth, the files the card reads by
`.include`, `.inc` or `.lib FILE SECTION`, a relative path taken in the
card's folder; the OSDI model), hashed once a batch of runs by
coreutils' `sha256sum` (tcllib's sha256 in Tcl took about 4.9 s for 800
kB, 2026-12-18; the OSDI model is 745 kB), or by tcllib's where
`sha256sum` is missing. Debian's ngspice 44.2 loads it. After the tests, `.ci/run` runs the cases that issues 22 to 24 hand over
(`../shared/cases/c-corner-names`, `c-card-edit`, `c-off-tt`) through
`.ci/cases`, each in a folder of its own with the package of the
checkout, bounded by what is left of the 60 minutes; one that fails, is
cut off or is missing fails CI (`tests/kit.test` kit-cases-1 to -4 run
`.ci/cases` on stand-in cases). `bash .ci/run --tools` runs
only these checks. `.ci/run` unsets TERM before anything runs
(`tests/kit.test` case kit-ci-12 shows that a tool it runs, started with
TERM=xterm or dumb, sees none).

Debian's OpenSTA (opensta 0~20191111gitc018cb2, `sta -version` 2.0.17)
refused the Liberty OTIS wrote up to 2026-12-17 ("missing one or more
thresholds"); OTIS now writes the thresholds and the slew derate read
from the shipped header, and it reads every Liberty OTIS writes (merged,
per flavour, per cell) with no message. `tests/s43.test` fetches that
package (`apt-get download`, `dpkg -x` into a scratch folder) and runs
S4.3's sta checks with it too (s43-deb.*). Its `report_power` weighs no
leakage state: under every activity setting it reports each flop's
`cell_leakage_power` (s43-deb.c.0), so S4.3 (c) fails with it: 8.29% off
the sum of P(when) x value on the worst flop, and the d0.1 and d0.9
settings 0.000% apart (s43-deb.c.1, a known miss; UNMET.md). With
Debian's sta first on PATH, 41 of the 70 cases of `tests/s43.test` then
passed (2026-12-17). With this machine's OpenSTA 3.1.0 every case
passes.
