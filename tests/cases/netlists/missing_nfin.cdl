* OTIS test input: a device without its fin count.
.SUBCKT OTIS_TEST_NFIN A Y VDD VSS
MN1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n l=20n
.ENDS
