# Tools and versions

The figures in the README and in `docs/` were made with ngspice-45, OpenSTA 3.1.0
(`sta -version`) and Yosys 0.69+post (git sha1 v0.69), on Debian 13 with
tclsh 8.6.16. `bash .ci/run` prints each tool's version before the
tests. Where a tool is not on PATH it installs the Debian 13 package:
ngspice 44.2+ds-1, opensta 0~20191111gitc018cb2+dfsg-1.1 (`sta -version`
2.0.17) or yosys 0.52-2. It then checks that ngspice loads the kit's
`bsimcmg.osdi`, and stops with a message naming the ngspice version if
it does not. Debian's ngspice 44.2 loads it. Debian's OpenSTA stops on
the Liberty OTIS writes ("missing one or more thresholds"), so S4.3
fails with it (UNMET.md). `bash .ci/run --tools` runs only these checks.
