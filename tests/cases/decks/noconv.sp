* OTIS test deck (learn.test): a node with no DC solution past vin = 0.55 V
* A deliberate test case: bz draws 1 mA x tanh(v(z)) from node z, always
* less than 1 mA, and bd drives (vin / 0.55 V) x 1 mA into it, so past
* vin = 0.55 V no v(z) balances node z: Newton, gmin and source stepping
* each fail there.  On the sweep's grid (0 to 1 V in steps of 0.1 V) the
* first such point is vin = 0.6 V; at 0.5 V, v(z) = atanh(0.5/0.55) V.
* (The deck of this name up to 2026-12-17 drove its node by a step of
* v(x) itself; ngspice 45 took the first point past its limit, where no
* solution exists, as converged, and failed at the next.)  The deck
* follows the OTIS protocol of the device decks: the pseudo-transient
* operating point switched off, and a sweep that stops short prints
* OTIS-NOCONV with the point that did not converge (the sweep's vectors
* hold the points that did: it is point npt) and quits with status 1.
vin in 0 0
bz z 0 i = 1m * tanh(v(z))
bd 0 z i = 1m * v(in) / 0.55
.option itl1=100 itl2=100
.control
pre_set num_threads=1
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
let npt = 0
echo OTIS-SWEEP vin from 0 to 1 V
dc vin 0 1.05 0.1
let npt = length(v(in))
if npt < 11
  let vinv = npt * 0.1
  echo OTIS-NOCONV vin = $&vinv V (the point that did not converge)
  quit 1
end
wrdata out.txt v(z)
quit
.endc
.end
