* OTIS test input: a length that is not a number with an SI suffix.
.SUBCKT OTIS_TEST_VALUE A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=2x nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
