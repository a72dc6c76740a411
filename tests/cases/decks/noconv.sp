* OTIS test deck (learn.test): a node with no DC solution past vin = 0.55 V
* A deliberate test case: the current source bx pushes +-1 mA into node x
* by the sign of v(x) once vin passes 0.55 V, and the 1 kohm resistor
* cannot balance a current that jumps from -1 mA to +1 mA at 0 V, so
* Newton, gmin and source stepping each fail there.  The deck follows the
* OTIS protocol of the device decks: the pseudo-transient operating point
* switched off, and a sweep that stops short prints OTIS-NOCONV with the
* point and quits with status 1.
vin in 0 0
bx x 0 i = u(v(in) - 0.55) * (u(v(x)) - 0.5) * 2m
rx x 0 1k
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
  let nok = npt - 1
  if nok < 0
    let nok = 0
  end
  let vinv = nok * 0.1
  echo OTIS-NOCONV vin = $&vinv V
  quit 1
end
wrdata out.txt v(x)
quit
.endc
.end
