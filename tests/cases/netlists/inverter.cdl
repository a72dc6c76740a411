* OTIS test input, written for the tests (not a kit file): one inverter,
* read correctly.  The control case of the garbled netlists beside it.
.SUBCKT OTIS_TEST_INV A Y VDD VSS
* n device, then p device with a '+' continuation line
MN1 Y A VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MP1 Y A VDD VDD pmos_rvt w=27n
+ l=20n nfin=2
.ENDS
