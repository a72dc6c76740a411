* OTIS test input, written for the tests (not a kit file): the one cell
* of the fixture kit (tests/cases/kit), a made-up inverter.  No kit cell
* is in this file, so a test that points PDK_ROOT here can tell that
* OTIS reads this kit and not another.
.SUBCKT OTISFIX_INVx1_ASAP7_75t_R A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
