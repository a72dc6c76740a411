* OTIS test input: a transistor line with five words (no model).
.SUBCKT OTIS_TEST_SHORT A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD
.ENDS
