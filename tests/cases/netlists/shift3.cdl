* OTIS test input for predict::solve_logic, written for the tests (not a
* kit file, and no kit cell's text): OTISFIX_SHIFT3, three positive-edge
* D flip-flop stages in a chain, CLK shared, stage 1 fed by D and stage k
* (k = 2, 3) by the QN of stage k-1; each stage's QN is a pin, so a state
* over {CLK D QN1 QN2 QN3} names every stored value.
*
* Each stage k is the master-slave flip-flop that the comment of
* tests/predict.test describes (the structure of the kit's DFFHQNx1),
* written here node for node with the stage's own names (suffix k):
*   clock      clkn = !CLK, clkb = !clkn
*   master in  n: pd1 (gate D), MH (gate clkn) over pd1;
*              p: pu1 (gate D), MH (gate clkb) over pu1
*   master     MS = !MH
*   master fb  n: pd3 (gate MS), MH (gate clkb) over pd3;
*              p: pd2 (gate MS), MH (gate clkn) over pd2
*   transfer   MS -> SH: n gate clkb, p gate clkn
*   slave      SS = !SH, QN = !SH
*   slave fb   n: pd5 (gate SS), SH (gate clkn) over pd5;
*              p: pd4 (gate SS), SH (gate clkb) over pd4
* Six internal logic nodes a stage (clkn clkb MH MS SH SS): 18 in all.
.SUBCKT OTISFIX_SHIFT3 CLK D QN1 QN2 QN3 VDD VSS
* stage 1: D of the stage is D
MN1_01 clkn_1 CLK VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1_02 clkn_1 CLK VDD VDD pmos_rvt w=27n l=20n nfin=1
MN1_03 clkb_1 clkn_1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1_04 clkb_1 clkn_1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN1_05 pd1_1 D VSS VSS nmos_rvt w=27n l=20n nfin=1
MN1_06 MH_1 clkn_1 pd1_1 VSS nmos_rvt w=27n l=20n nfin=1
MP1_07 pu1_1 D VDD VDD pmos_rvt w=27n l=20n nfin=1
MP1_08 MH_1 clkb_1 pu1_1 VDD pmos_rvt w=27n l=20n nfin=1
MN1_09 MS_1 MH_1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1_10 MS_1 MH_1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN1_11 pd3_1 MS_1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN1_12 MH_1 clkb_1 pd3_1 VSS nmos_rvt w=27n l=20n nfin=1
MP1_13 pd2_1 MS_1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP1_14 MH_1 clkn_1 pd2_1 VDD pmos_rvt w=27n l=20n nfin=1
MN1_15 MS_1 clkb_1 SH_1 VSS nmos_rvt w=27n l=20n nfin=1
MP1_16 MS_1 clkn_1 SH_1 VDD pmos_rvt w=27n l=20n nfin=1
MN1_17 SS_1 SH_1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1_18 SS_1 SH_1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN1_19 QN1 SH_1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP1_20 QN1 SH_1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN1_21 pd5_1 SS_1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN1_22 SH_1 clkn_1 pd5_1 VSS nmos_rvt w=27n l=20n nfin=1
MP1_23 pd4_1 SS_1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP1_24 SH_1 clkb_1 pd4_1 VDD pmos_rvt w=27n l=20n nfin=1
* stage 2: D of the stage is QN1
MN2_01 clkn_2 CLK VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2_02 clkn_2 CLK VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2_03 clkb_2 clkn_2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2_04 clkb_2 clkn_2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2_05 pd1_2 QN1 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN2_06 MH_2 clkn_2 pd1_2 VSS nmos_rvt w=27n l=20n nfin=1
MP2_07 pu1_2 QN1 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP2_08 MH_2 clkb_2 pu1_2 VDD pmos_rvt w=27n l=20n nfin=1
MN2_09 MS_2 MH_2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2_10 MS_2 MH_2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2_11 pd3_2 MS_2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN2_12 MH_2 clkb_2 pd3_2 VSS nmos_rvt w=27n l=20n nfin=1
MP2_13 pd2_2 MS_2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP2_14 MH_2 clkn_2 pd2_2 VDD pmos_rvt w=27n l=20n nfin=1
MN2_15 MS_2 clkb_2 SH_2 VSS nmos_rvt w=27n l=20n nfin=1
MP2_16 MS_2 clkn_2 SH_2 VDD pmos_rvt w=27n l=20n nfin=1
MN2_17 SS_2 SH_2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2_18 SS_2 SH_2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2_19 QN2 SH_2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP2_20 QN2 SH_2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN2_21 pd5_2 SS_2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN2_22 SH_2 clkn_2 pd5_2 VSS nmos_rvt w=27n l=20n nfin=1
MP2_23 pd4_2 SS_2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP2_24 SH_2 clkb_2 pd4_2 VDD pmos_rvt w=27n l=20n nfin=1
* stage 3: D of the stage is QN2
MN3_01 clkn_3 CLK VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3_02 clkn_3 CLK VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3_03 clkb_3 clkn_3 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3_04 clkb_3 clkn_3 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3_05 pd1_3 QN2 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN3_06 MH_3 clkn_3 pd1_3 VSS nmos_rvt w=27n l=20n nfin=1
MP3_07 pu1_3 QN2 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP3_08 MH_3 clkb_3 pu1_3 VDD pmos_rvt w=27n l=20n nfin=1
MN3_09 MS_3 MH_3 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3_10 MS_3 MH_3 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3_11 pd3_3 MS_3 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN3_12 MH_3 clkb_3 pd3_3 VSS nmos_rvt w=27n l=20n nfin=1
MP3_13 pd2_3 MS_3 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP3_14 MH_3 clkn_3 pd2_3 VDD pmos_rvt w=27n l=20n nfin=1
MN3_15 MS_3 clkb_3 SH_3 VSS nmos_rvt w=27n l=20n nfin=1
MP3_16 MS_3 clkn_3 SH_3 VDD pmos_rvt w=27n l=20n nfin=1
MN3_17 SS_3 SH_3 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3_18 SS_3 SH_3 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3_19 QN3 SH_3 VSS VSS nmos_rvt w=27n l=20n nfin=1
MP3_20 QN3 SH_3 VDD VDD pmos_rvt w=27n l=20n nfin=1
MN3_21 pd5_3 SS_3 VSS VSS nmos_rvt w=27n l=20n nfin=1
MN3_22 SH_3 clkn_3 pd5_3 VSS nmos_rvt w=27n l=20n nfin=1
MP3_23 pd4_3 SS_3 VDD VDD pmos_rvt w=27n l=20n nfin=1
MP3_24 SH_3 clkb_3 pd4_3 VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
