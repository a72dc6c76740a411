* OTIS test deck (decks.test): two points of one sweep warn and each recovers by gmin stepping
* A deliberate test case.  bx draws from node x, by the sweep's vin:
* below 0.25 V and from 0.45 to 0.65 V, v(x) / 1 kohm (so v(x) = 0
* exactly there); elsewhere v(x)^3 - 1 uA, whose conductance at v(x) = 0
* is zero.  So at vin = 0.3 V and at 0.7 V (the first points of the
* cubic ranges on the grid 0, 0.1, ... 1 V) Newton starts from v(x) = 0
* with no conductance at x: ngspice 45 warns "singular matrix" for both
* its tries at that point (from the last point, and from the start) and
* then reaches v(x) = 0.01 V by dynamic gmin stepping.  Every other point
* converges by Newton.
vin in 0 0
bx x 0 i = (1 - u(v(in) - 0.25) + u(v(in) - 0.45) - u(v(in) - 0.65)) * v(x) * 1m + (u(v(in) - 0.25) - u(v(in) - 0.45) + u(v(in) - 0.65)) * (v(x)*v(x)*v(x) - 1u)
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
wrdata out.txt v(x)
quit
.endc
.end
