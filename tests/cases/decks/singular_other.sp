* OTIS test deck (decks.test): one point warns and shows no recovery, a later point warns and recovers by gmin stepping
* A deliberate test case.  bx and by each draw v(node) / 1 kohm below a
* limit of vin (0.25 V for x, 0.55 V for y), so the node sits at 0 V
* exactly, and v(node)^3 - 1 uA from the limit on, whose conductance at
* 0 V is zero.  At vin = 0.3 V the first Newton try of the point (from
* the last point, v(x) = 0) meets no conductance at x: ngspice 45 warns
* "singular matrix" once; its second try starts from the nodeset
* v(x) = 0.02 V and converges, which ngspice writes no line for.  At
* vin = 0.6 V both tries meet none at y (no nodeset there): two
* warnings, then dynamic gmin stepping completes.  The log's only
* stepping is the later point's.
vin in 0 0
bx x 0 i = (1 - u(v(in) - 0.25)) * v(x) * 1m + u(v(in) - 0.25) * (v(x)*v(x)*v(x) - 1u)
by y 0 i = (1 - u(v(in) - 0.55)) * v(y) * 1m + u(v(in) - 0.55) * (v(y)*v(y)*v(y) - 1u)
.nodeset v(x)=0.02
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
wrdata out.txt v(x) v(y)
quit
.endc
.end
