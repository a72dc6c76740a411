* OTIS test deck (decks.test): an operating point with no DC solution, whose warnings nothing recovers
* A deliberate test case.  bz draws 1 mA x tanh(v(z)) from node z,
* always less than 1 mA, and bd drives 2 mA into it: no v(z) balances
* node z.  Newton meets a node with no conductance as v(z) runs away
* (ngspice 45 warns "singular matrix"), and dynamic gmin, true gmin and
* source stepping each fail.  ngspice then goes on with the script and
* ends with status 0; out.txt is written (a constant) so that only the
* log tells the failure.
bz z 0 i = 1m * tanh(v(z))
bd 0 z i = 2m
.option itl1=100 itl2=100
.control
pre_set num_threads=1
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
let written = 1
echo OTIS-SWEEP the operating point
op
wrdata out.txt written
quit
.endc
.end
