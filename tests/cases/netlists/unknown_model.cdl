* OTIS test input: a device model that no ASAP7 card has.
.SUBCKT OTIS_TEST_MODEL A Y VDD VSS
MN1 Y A VSS VSS nmos_xvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
