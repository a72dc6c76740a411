* OTIS test inputs for predict::solve_logic, written for the tests.
*
* OTIS_TEST_PAIR: an inverter A -> Z, and beside it a bare cross-coupled
* pair X <-> Y that no input reaches.  Both X=0,Y=1 and X=1,Y=0 are
* consistent with any state over A and Z, so the state does not fix the
* storage nodes.
.SUBCKT OTIS_TEST_PAIR A Z VDD VSS
MN1 Z A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Z A VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2 Y X VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2 Y X VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3 X Y VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3 X Y VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
*
* OTIS_TEST_RING: the same inverter A -> Z, and a ring of three inverters
* X -> Y -> W -> X.  An odd ring has no consistent logic values at all.
.SUBCKT OTIS_TEST_RING A Z VDD VSS
MN1 Z A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Z A VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2 Y X VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2 Y X VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3 W Y VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3 W Y VDD VDD pmos_rvt w=27n l=20n nfin=1
MN4 X W VSS VSS nmos_rvt w=27n l=20n nfin=1
MP4 X W VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
*
* OTIS_TEST_LATCH: the control case.  The same pair, written through an
* n pass device gated by G from input D (X = D when G = 1), so a state
* with G = 1 fixes X and Y.
.SUBCKT OTIS_TEST_LATCH D G VDD VSS
MN1 X G D VSS nmos_rvt w=27n l=20n nfin=1
MN2 Y X VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2 Y X VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3 X Y VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3 X Y VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
