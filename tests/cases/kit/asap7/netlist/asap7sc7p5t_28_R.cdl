* OTIS test input, written for the tests (not a kit file): the cells of
* the fixture kit (tests/cases/kit), a made-up inverter and a made-up
* cell whose name is of the DFFHQ class (Q output) while its pins are a
* QN flop's (tests/kit.test, kit-class-3).  No kit cell is in this
* file, so a test that points PDK_ROOT here can tell that OTIS reads
* this kit and not another.
.SUBCKT OTISFIX_INVx1_ASAP7_75t_R A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
.SUBCKT DFFHQx9_ASAP7_75t_R CLK D QN VDD VSS
MN1 QN D VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 QN D VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2 QN CLK VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2 QN CLK VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
