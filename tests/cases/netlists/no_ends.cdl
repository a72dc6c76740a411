* OTIS test input: a subckt that is never closed (the file ends first).
.SUBCKT OTIS_TEST_NOENDS A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
