# explain: why a flip-flop leaks differently in each state (S2.5)

## What explain prints

`otis::explain CELL STATE` solves the state as predict does and prints,
on one screen:

- the pin values; the storage nodes: the nodes of each feedback loop (a
  strongly connected set of "node A drives the gate of a device whose
  channel reaches node B", through the middle nodes of stacks), the loop
  nearer the data pin first, so master then slave; the nodes solved by
  current balance (floating between off devices, or driven weakly) with
  their voltages;
- the total, its VDD part and its inputs part (S2.8), and its split
  after "Leakage Current in Deep-Submicron CMOS Circuits", section 2:
  gate tunnelling (section 2.3) is the power with the card less the
  power with a card copy whose igcmod and igbmod are 0; junction/GIDL
  (sections 2.1 and 2.5) the same with gidlmod and the junction current
  densities at 0; subthreshold, with DIBL (section 2.2), is the rest.
  learn sweeps every model with each card copy too (the copies are made
  in the run folder, `cards/`, named by the hash of their text, never
  committed); a mechanism that the card switches off gets no copy and is
  shown off, with no value;
- the card's flags as OTIS reads them from the card: here igcmod 1,
  igbmod 0, gidlmod 1 and iimod 0 in every model, and no junction
  current density set (with the kit's netlists, which give no junction
  areas, BSIM-CMG's diodes then carry nothing: a probe with `jss=1e3`
  moved no current; the probe and its run are under "The `jss` probe",
  below);
- each leaking path, largest first: the devices joined through the
  nodes that current balance solves (an off stack is one path; every
  other device a path of its own), each device with its type and fins,
  on or off, its gate node, and its drain-source nodes; the path's power
  (VDD x the current into its terminals on high nodes, as predict counts
  it, so the paths add up to the total), its current, and its split.
  `-full` prints every path.

## Two states of DFFHQNx1_ASAP7_75t_R

The S1 session's state, and one other, of DFFHQNx1_ASAP7_75t_R at tt
(`TCLLIBPATH=$PWD tclsh` with corner tt, `otis::cells
DFFHQNx1_ASAP7_75t_R`, learn, predict, then the two explain calls;
commit c727f83, 2026-12-17):

    DFFHQNx1_ASAP7_75t_R at (CLK * !D * QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=1, D=0, QN=1
    master: MH=1, MS=0
    slave:  SH=0, SS=1
    solved by current balance: floating (between off devices) pd1 0.0270 V, pd4 0.6704 V; driven weakly pd3 0.6655 V
    total 147.048 pW: VDD part 146.261, inputs part 0.786 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)      99.278   67.5%  (section 2.2)
      gate tunnelling                6.081    4.1%  (section 2.3)
      junction/GIDL                 41.688   28.4%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (21; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         34.920    49.885   21.529    0.713   12.678  MM24 n3 off(SH=0) QN=1-VSS
         25.092    35.845   25.077    0.014    0.000  MM21 p2 off(CLK=1) clkn=0-VDD
         23.280    33.257   14.353    0.475    8.452  MM23 n2 off(clkn=0) clkb=1-VSS
         21.137    30.196    7.680    0.719   12.738  MM5 n3 off(D=0) pd1=0.027V-VSS; MM4 n3 off(clkn=0) MH=1-pd1=0.027V
         12.546    17.923   12.539    0.007    0.000  MM7 p1 off(MH=1) MS=0-VDD
         11.640    16.628    7.176    0.238    4.226  MM14 n1 off(SH=0) SS=1-VSS
         10.823    15.462    7.034    0.194    3.595  MM9 n1 on(clkb=1) MH=1-pd3=0.665V; MM8 n1 off(MS=0) pd3=0.665V-VSS
          3.899     5.569    3.890    0.009    0.000  MM19 p1 off(SS=1) pd4=0.670V-VDD; MM18 p1 off(clkb=1) SH=0-pd4=0.670V
          0.772     1.103    0.000    0.772    0.000  MM20 n2 on(CLK=1) clkn=0-VSS
          0.486     0.694    0.000    0.486    0.000  MM25 p3 on(SH=0) QN=1-VDD
          0.486     0.694    0.000    0.486    0.000  MM3 p3 on(D=0) pu1=1-VDD
          0.386     0.551    0.000    0.386    0.000  MM16 n1 on(SS=1) pd5=0-VSS
          0.386     0.551    0.000    0.386    0.000  MM12 n1 on(clkb=1) MS=0-SH=0
          0.386     0.551    0.000    0.386    0.000  MM6 n1 on(MH=1) MS=0-VSS
          0.810 pW in the other 7 paths

    DFFHQNx1_ASAP7_75t_R at (!CLK * D * !QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, D=1, QN=0
    master: MH=0, MS=1
    slave:  SH=1, SS=0
    solved by current balance: floating (between off devices) pd2 0.6704 V; driven weakly pd5 0.6655 V, pu1 0.0295 V
    total 175.950 pW: VDD part 174.772, inputs part 1.178 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     143.944   81.8%  (section 2.2)
      gate tunnelling                7.282    4.1%  (section 2.3)
      junction/GIDL                 24.724   14.1%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (21; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         37.638    53.768   37.616    0.022    0.000  MM25 p3 off(SH=1) QN=0-VDD
         36.279    51.827   36.259    0.020    0.000  MM1 p3 on(clkb=0) MH=0-pu1=0.030V; MM3 p3 off(D=1) pu1=0.030V-VDD
         25.092    35.845   25.077    0.014    0.000  MM22 p2 off(clkn=1) clkb=0-VDD
         23.280    33.257   14.353    0.475    8.452  MM20 n2 off(CLK=0) clkn=1-VSS
         12.546    17.923   12.539    0.007    0.000  MM15 p1 off(SH=1) SS=0-VDD
         11.640    16.628    7.176    0.238    4.226  MM6 n1 off(MH=0) MS=1-VSS
         10.823    15.462    7.034    0.194    3.595  MM17 n1 on(clkn=1) SH=1-pd5=0.665V; MM16 n1 off(SS=0) pd5=0.665V-VSS
          8.927    12.753    0.000    0.475    8.452  MM12 n1 off(clkb=0) MS=1-SH=1
          3.899     5.569    3.890    0.009    0.000  MM11 p1 off(MS=1) pd2=0.670V-VDD; MM10 p1 off(clkn=1) MH=0-pd2=0.670V
          1.158     1.654    0.000    1.158    0.000  MM24 n3 on(SH=1) QN=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM5 n3 on(D=1) pd1=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM4 n3 on(clkn=1) MH=0-pd1=0
          0.772     1.103    0.000    0.772    0.000  MM23 n2 on(clkn=1) clkb=0-VSS
          0.386     0.551    0.000    0.386    0.000  MM14 n1 on(SH=1) SS=0-VSS
          1.196 pW in the other 7 paths

## Reading the two outputs

Reading the two outputs side by side:

- The second state leaks 29 pW more (176.0 against 147.0 pW), though the
  two share most paths: the clock buffer leaks 25.1 + 23.3 pW in both
  (MM21 and MM23 off with CLK high, MM22 and MM20 with CLK low), and the
  two latches' inverters leak 12.5 + 11.6 pW in both (MM7 and MM14 in
  the first state, MM15 and MM6 in the second).
- The output stage swaps kinds. With QN high the 3-fin nmos MM24 is off
  (34.9 pW), and 12.7 pW of it is junction/GIDL: its drain sits 0.7 V
  above its gate. With QN low the 3-fin pmos MM25 is off (37.6 pW), and
  its junction/GIDL column reads 0.000: no p path shows GIDL at these
  biases with this card.
- The input stage differs most. With CLK high and D low, both nmos of
  the input stack (MM5, MM4, 3 fins each) are off, and their middle node
  pd1 floats at 0.027 V: 21.1 pW. With CLK low and D high only MM3 of
  the pmos pair is off, while MM1 is on and holds pu1 at 0.030 V, close
  to MH: one device blocks, and the pair leaks 36.3 pW.
- Junction/GIDL takes 28% of the first state and 14% of the second: the
  first has more off nmos with a high drain, two of them of 3 fins (MM24,
  and MM4 over the floating pd1). In the second, the pass
  device MM12 is off with both ends high (MS and SH at 1): no
  subthreshold current flows across it, yet it leaks 8.9 pW, GIDL and
  gate tunnelling into its body and gate.
- Gate tunnelling is about 4% in both. The inputs part is the gate
  current of the input pin held high: 0.79 pW from CLK (mostly into the
  on nmos MM20) in the first state, 1.18 pW from D (into the on nmos MM5)
  in the second.


## The `jss` probe

The card sets no junction current density (explain prints "none in the
card"), and the kit's netlists give each device `l`, `w` and `nfin`, no
junction areas. Does a junction current density then move any current?
`tests/cases/decks/jss_probe.sp` holds four 3-fin nmos_rvt devices of
7nm_TT.pm, each in a circuit of its own, biased alike: drain at 0.7 V,
gate, source and body at 0 V, so that the drain-body junction is
reverse-biased by 0.7 V; the source and body currents are read at their
0 V sources. `tests/cases/decks/jss_probe.tcl` makes, in the run folder,
a copy of the card's nmos_rvt model renamed nmos_rvt_jss with
`jss = 1e3` (A/m^2) added, renders the deck and runs it through
`otis::decks::run`:

    TCLLIBPATH=$PWD tclsh tests/cases/decks/jss_probe.tcl

Its output (corner tt: 7nm_TT.pm, 0.7 V, 25 C; ngspice 45 through
`bsimcmg.osdi`; 2026-12-17), current out of the device in A:

| circuit | source | body |
|---|---|---|
| a: nmos_rvt, card as it is, no junction areas | 3.075564852039e-11 | 1.811080647640e-11 |
| b: nmos_rvt_jss (jss = 1e3), no junction areas | 3.075564852039e-11 | 1.811080647640e-11 |
| c: nmos_rvt_jss (jss = 1e3), adej = asej = 1e-14 m^2 | 3.075564852038e-11 | 2.811080647640e-11 |
| d: nmos_rvt, card as it is, adej = asej = 1e-14 m^2 | 3.075564852039e-11 | 1.811080747640e-11 |

- With no junction areas, as in the kit's netlists, `jss = 1e3` moved no
  current: b and a agree to all 13 printed digits. The body current of a
  and b (18.1 pA) is the card's GIDL (gidlmod 1), not a junction current.
- With junction areas given on the instance, the same copy adds 1.0e-11
  A to the body current (c - b): jss x area, 1e3 A/m^2 x 1e-14 m^2. The
  probe sees a junction current where there is one.
- The card as it is, with those areas, adds 1e-18 A (d - a): the model's
  default density carries next to nothing even then.
