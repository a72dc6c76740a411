# explain: why a flip-flop leaks differently in each state (S2.5)

## What explain prints

`otis::explain CELL STATE` refuses a state the cell cannot reach, naming
why (OTIS STATE 175, below), solves the state as predict does and
prints, on one screen:

- the pin values; the storage nodes: the nodes of each feedback loop (a
  strongly connected set of "node A drives the gate of a device whose
  channel reaches node B", through the middle nodes of stacks) that
  stores a bit (below, "Which loops store a bit"), the loop nearer the
  data pin first, so master then slave, or latch where there is one; under
  each, whether it is forced by the clear or the preset, holds (its
  keeper on) or is transparent (driven from outside it) with the devices
  that drive each node and what a node driven from outside follows
  (below, "The scan and set/reset flops"), the bit it stores (IQ) where
  a node of it follows IQ in every state of the cell, and the paths its
  values open; a feedback loop whose values the rails fix is
  shown as fixed, not storage; the nodes solved by current balance
  (floating between off devices, or driven weakly) with their voltages;
- the total, its VDD part and its inputs part (S2.8), and its split
  after "Leakage Current in Deep-Submicron CMOS Circuits", section 2:
  gate tunnelling (section 2.3) is the power with the card less the
  power with a card copy whose igcmod and igbmod are 0; junction/GIDL
  (sections 2.1 and 2.5) the same with gidlmod and the junction current
  densities at 0; subthreshold, with DIBL (section 2.2), is the rest.
  the first explain of a cell learns its models' sweeps with each card
  copy (`otis::learn::copies`, OTIS-115; learn itself sweeps with the
  card alone since issue 15, and verify's S4.9 asks for the copies of
  every chosen cell; the copies are made in the run folder, `cards/`,
  named by the hash of their text, never committed); a mechanism that
  the card switches off gets no copy and is shown off, with no value;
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
DFFHQNx1_ASAP7_75t_R`, learn, predict, then the two explain calls; run
again with the change of issue 8 that added the lines under each loop,
2026-12-17, and again with issue 9's, which added what a transparent
node follows, 2026-12-17: only those words changed; the rest reads as it
did at commit c727f83):

    DFFHQNx1_ASAP7_75t_R at (CLK * !D * QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=1, D=0, QN=1
    master: MH=1, MS=0
            holding, each node reaches a rail only through a device the loop gates: MH from VDD through MM10, MM11; MS from VSS through MM6
            its values open 3 paths, 44.507 pW (30.3%): MM4 off(clkn=0) MH=1-pd1=0.027V 21.137; MM7 off(MH=1) MS=0-VDD 12.546; MM8 off(MS=0) pd3=0.665V-VSS 10.823
    slave:  SH=0, SS=1
            stores IQ=0 (SH = IQ, SS = !IQ); transparent, driven from outside the loop: SH from VSS through MM12, MM6, follows the master (SH = MS)
            its values open 3 paths, 50.458 pW (34.3%): MM24 off(SH=0) QN=1-VSS 34.920; MM14 off(SH=0) SS=1-VSS 11.640; MM18 off(clkb=1) SH=0-pd4=0.670V 3.899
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
            transparent, driven from outside the loop: MH from VSS through MM4, MM5, follows D (MH = !D)
            its values open 3 paths, 51.817 pW (29.4%): MM3 off(D=1) pu1=0.030V-VDD 36.279; MM6 off(MH=0) MS=1-VSS 11.640; MM10 off(clkn=1) MH=0-pd2=0.670V 3.899
    slave:  SH=1, SS=0
            stores IQ=1 (SH = IQ, SS = !IQ); holding, each node reaches a rail only through a device the loop gates: SH from VDD through MM18, MM19; SS from VSS through MM14
            its values open 3 paths, 61.007 pW (34.7%): MM25 off(SH=1) QN=0-VDD 37.638; MM15 off(SH=1) SS=0-VDD 12.546; MM16 off(SS=0) pd5=0.665V-VSS 10.823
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
    OTIS-115: learn: 10 device kind(s) of 2 model(s), 20 decks, 0 ngspice run(s) made, 20 from the cache, 0.6 s; device sweeps with the card and with 2 card copies (gate tunnelling, junction/GIDL switched off)
    (the learn of this run, before issue 15: learn now sweeps with the card alone, 12 decks here, and the first explain learns the copies, 8 decks; and before issue 25: the stack decks were wired in series, the node bound was a fixed 0.75 mV where it is now each model's slope x log10(1.03), 0.770 and 0.779 mV here, and learn now prints the slopes before the stack lines)
    OTIS-117: learn: fin check nmos_rvt l=2e-08, nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current 4.51e-06 (bound 1e-04) at nfin=15 gate=1 Id, Vs=0.0000 V, Vd=0.0500 V; other fin counts scaled from 1 fin
    OTIS-117: learn: fin check pmos_rvt l=2e-08, nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current 3.31e-06 (bound 1e-04) at nfin=15 gate=0 Id, Vs=0.7000 V, Vd=0.6500 V; other fin counts scaled from 1 fin
    OTIS-117: learn: fin check nmos_rvt l=2e-08 (gate tunnelling off), nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current 2.99e-05 (bound 1e-04) at nfin=12 gate=1 Id, Vs=0.0500 V, Vd=0.0500 V; other fin counts scaled from 1 fin
    OTIS-117: learn: fin check pmos_rvt l=2e-08 (gate tunnelling off), nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current 3.76e-05 (bound 1e-04) at nfin=7 gate=0 Is, Vs=0.7000 V, Vd=0.7000 V; other fin counts scaled from 1 fin
    OTIS-117: learn: fin check nmos_rvt l=2e-08 (junction/GIDL off), nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current 4.51e-06 (bound 1e-04) at nfin=15 gate=1 Id, Vs=0.0000 V, Vd=0.0500 V; other fin counts scaled from 1 fin
    OTIS-117: learn: fin check pmos_rvt l=2e-08 (junction/GIDL off), nfin 1..15 on a 15x15 grid: worst departure from nfin x the 1-fin current 3.31e-06 (bound 1e-04) at nfin=15 gate=0 Id, Vs=0.7000 V, Vd=0.6500 V; other fin counts scaled from 1 fin
    OTIS-116: learn: stack 2 x nmos_rvt nfin=15 at Vds = 0.7 V: swept 55.15 pA, solved 54.77 pA (-0.69%); middle node(s) swept 0.0268 V, solved 0.0270 V (x1 +0.179 mV)
    OTIS-116: learn: stack 3 x nmos_rvt nfin=15 at Vds = 0.7 V: swept 33.61 pA, solved 33.23 pA (-1.10%); middle node(s) swept 0.0130 0.0396 V, solved 0.0129 0.0399 V (x2 +0.281 mV)
    OTIS-116: learn: stack 2 x nmos_rvt nfin=1 at Vds = 0.7 V: swept 3.677 pA, solved 3.651 pA (-0.71%); middle node(s) swept 0.0268 V, solved 0.0270 V (x1 +0.168 mV)
    OTIS-116: learn: stack 3 x nmos_rvt nfin=1 at Vds = 0.7 V: swept 2.241 pA, solved 2.216 pA (-1.11%); middle node(s) swept 0.0130 0.0397 V, solved 0.0129 0.0399 V (x2 +0.233 mV)
    OTIS-116: learn: stack 2 x pmos_rvt nfin=15 at Vds = 0.7 V: swept 84.35 pA, solved 83.35 pA (-1.19%); middle node(s) swept 0.6707 V, solved 0.6704 V (x1 -0.304 mV)
    OTIS-116: learn: stack 3 x pmos_rvt nfin=15 at Vds = 0.7 V: swept 50.44 pA, solved 49.58 pA (-1.70%); middle node(s) swept 0.6868 0.6577 V, solved 0.6868 0.6573 V (x2 -0.432 mV)
    OTIS-116: learn: stack 2 x pmos_rvt nfin=1 at Vds = 0.7 V: swept 5.623 pA, solved 5.556 pA (-1.19%); middle node(s) swept 0.6707 V, solved 0.6704 V (x1 -0.307 mV)
    OTIS-116: learn: stack 3 x pmos_rvt nfin=1 at Vds = 0.7 V: swept 3.363 pA, solved 3.305 pA (-1.71%); middle node(s) swept 0.6868 0.6577 V, solved 0.6868 0.6573 V (x2 -0.420 mV)
    OTIS-118: learn: stack gate at Vds = VDD: 8 stack(s), current worst -1.71% (stack|pmos_rvt|1|2e-08|3), bound 3%; middle node worst -0.432 mV (stack|pmos_rvt|15|2e-08|3 x2), bound 0.75 mV: pass
    OTIS-99: S4.7 subthreshold slope nmos_rvt: 60.72 mV/decade (the source current Is of the 1-fin table: the drain's carries GIDL too) at |Vds| = 0.6 V over |Vgs| 0..0.1 V beyond off (9 points, 9.449 pA at Vgs = 0); "Leakage Current in Deep-Submicron CMOS Circuits", section 2.2: about 60 mV/decade ideal, 80 to 120 mV/decade typical
    OTIS-99: S4.7 subthreshold slope pmos_rvt: 59.96 mV/decade (the source current Is of the 1-fin table: the drain's carries GIDL too) at |Vds| = 0.6 V over |Vgs| 0..0.1 V beyond off (9 points, 15.81 pA at Vgs = 0); "Leakage Current in Deep-Submicron CMOS Circuits", section 2.2: about 60 mV/decade ideal, 80 to 120 mV/decade typical
    OTIS-129: predict: DHLx1_ASAP7_75t_R, 6 states
    OTIS-129: predict: ICGx1_ASAP7_75t_R, 12 states
    OTIS-129: predict: ICGx4DC_ASAP7_75t_R, 12 states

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


## Latches and the clock gate

### Which loops store a bit

A feedback loop is a strongly connected set of the graph above.  In a
flip-flop, a latch and the plain clock gates every loop stores a bit,
but the ASAP7 clock gates ICGx2p67DC, ICGx4DC, ICGx5p33DC, ICGx6p67DC
and ICGx8DC hold two more cross-coupled pairs, net0175 / net0212 and
net0162 / net0207, built around diode-connected devices (from the kit's
netlist, ICGx4DC_ASAP7_75t_R):

    MM55 net0175 net0175 VDD VDD pmos_rvt ... nfin=6
    MM54 net0175 net0212 VDD VDD pmos_rvt ... nfin=6
    MM57 net0212 net0175 VSS VSS nmos_rvt ... nfin=6
    MM56 net0212 net0212 VSS VSS nmos_rvt ... nfin=6

net0175 at 0 would turn MM55 on, whose gate and drain are net0175, and
MM55 ties it to VDD: net0175 is 1 whatever the pins are, MM57 then holds
net0212 at 0, and MM54 keeps net0175 at VDD.  The pair holds no bit:
its on devices MM54 and MM57 have their gates at the opposite rail, the
form of a gate-capacitance fill between VDD and VSS.  The rule explain applies, stated in
otis/explain.tcl's header: leave every input pin and every node outside
the loop free, so that a device gated by a node of the loop (or a rail)
is on or off by that value and any other may be either; an assignment
of values to the loop's nodes is allowed when no node is tied through
devices surely on to a rail or loop node of the other value, and each
node can be tied through devices that may be on to a source of its own
value (its rail or an input pin).  A loop stores a bit when two or more
assignments are allowed; one that allows one is fixed (its values are
the rails' doing), and explain prints it as such, with what the other
value of each node would meet:

    fixed:  net0175=1, net0212=0: not storage, the only values its devices allow with every pin free (net0175=0: MM55 on ties it to VDD; net0212=1: MM56 on ties it to VSS)

A loop that allows none is an error (OTIS NETLIST 176), and a state whose
solve puts a fixed loop at other values is one too (OTIS STATE 177).
tests/explain.test checks the rule on the 99 built cells (explain-loops-3):
master and slave in each of the 24 flip-flops and the 27 scan and
set/reset flops (issue 9), one latch in each of the
18 latches and 15 plain clock gates, one latch and two fixed loops in
each of the 15 DC clock gates, the fixed pairs equal to the diode pairs
the test reads off each netlist; every storage node takes both values
over the cell's reachable states and every fixed node one, so the rule
agrees with the other reading ("a loop whose values differ between
states").  explain-loops-4 runs it on made-up circuits: two inverters
cross-coupled store a bit; with a diode-connected pmos beside them the
loop is fixed; with a diode to each rail at one node it allows nothing.

### Holding, transparent, the bit and the paths it opens

A storage loop holds when every path of devices on from a node of it to
a rail or an input pin passes a device that a node of the loop gates
(the keeper), and is transparent when some node is driven from outside
the loop.  On the 72 cells built before issue 9 (and, with the loops the
clear or preset forces, on the 99: below, "The scan and set/reset
flops"), in every reachable state, this reading
of the circuit agrees with the function (explain-mode-1): a latch is
transparent while its enable is true, a flip-flop's master while its
clock is away from the clocked_on level and its slave while at it, a
clock gate's latch while CLK is low (the statetable rows that set IQ).
The bit is the function's IQ, named where a node of the loop equals IQ
(or !IQ) in every reachable state: the latch of a latch or clock gate,
the slave of a flip-flop (a master follows D while transparent, so no
node of it follows IQ).  The paths a loop's values open are the leaking
paths with a device that is off, has VDD/2 or more across its channel,
and has a node of the loop at its gate or a channel end joined to the
loop through the path's on devices.  In every holding state of
DHLx1_R, DLLx1_SL, ICGx1_R and ICGx4DC_R these paths leak at least 5
times what the same devices do in the state that holds the other value
with the same inputs (explain-opens-2; the least ratio measured 15.3,
ICGx4DC_R at CLK !ENA !SE !GCLK, 2026-12-17).

A state the cell cannot reach is refused, naming why (the reason of
`::otis::netlist::reachable`):

    OTIS-175: otis::explain DHLx1_ASAP7_75t_R: state (CLK * D * !Q) cannot be reached: with IQ = 0: the latch is transparent (enable CLK) and holds data_in D = 1; with IQ = 1: Q = IQ = 1
    OTIS-175: otis::explain ICGx1_ASAP7_75t_R: state (!CLK * ENA * !SE * GCLK) cannot be reached: with IQ = 0: the statetable row L H L : - : H sets IQ to 1; with IQ = 1: GCLK = CLK & IQ = 0

### DHLx1 and ICGx1 at tt

The same session with `otis::cells {DHLx1_ASAP7_75t_R ICGx1_ASAP7_75t_R
ICGx4DC_ASAP7_75t_R}` (learn, predict, then explain; 2026-12-17; run
again with issue 9's change, 2026-12-17, which added ", follows ENA, SE"
to the transparent clock gate's line and changed nothing else).  A
closed latch holding Q = 0 (MH = 1, net088 = 0):

    DHLx1_ASAP7_75t_R at (!CLK * D * !Q), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, D=1, Q=0
    latch:  MH=1, net088=0
            stores IQ=0 (MH = !IQ, net088 = IQ); holding, each node reaches a rail only through a device the loop gates: MH from VDD through MM10, MM11; net088 from VSS through MM6
            its values open 4 paths, 95.927 pW (64.6%): MM25 off(MH=1) Q=0-VDD 37.638; MM4 off(clkb=0) MH=1-pd1=0 34.920; MM7 off(MH=1) net088=0-VDD 12.546; MM8 off(net088=0) pd3=0.665V-VSS 10.823
    solved by current balance: floating (between off devices) pu1 0.7000 V; driven weakly pd3 0.6655 V
    total 148.420 pW: VDD part 147.262, inputs part 1.158 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     118.148   79.6%  (section 2.2)
      gate tunnelling                5.547    3.7%  (section 2.3)
      junction/GIDL                 24.724   16.7%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (14; all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         37.638    53.768   37.616    0.022    0.000  MM25 p3 off(MH=1) Q=0-VDD
         34.920    49.885   21.529    0.713   12.678  MM4 n3 off(clkb=0) MH=1-pd1=0
         25.092    35.845   25.077    0.014    0.000  MM13 p2 off(clkn=1) clkb=0-VDD
         23.280    33.257   14.353    0.475    8.452  MM0 n2 off(CLK=0) clkn=1-VSS
         12.546    17.923   12.539    0.007    0.000  MM7 p1 off(MH=1) net088=0-VDD
         10.823    15.462    7.034    0.194    3.595  MM9 n1 on(clkn=1) MH=1-pd3=0.665V; MM8 n1 off(net088=0) pd3=0.665V-VSS
          1.158     1.654    0.000    1.158    0.000  MM5 n3 on(D=1) pd1=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM24 n3 on(MH=1) Q=0-VSS
          0.772     1.103    0.000    0.772    0.000  MM2 n2 on(clkn=1) clkb=0-VSS
          0.386     0.551    0.000    0.386    0.000  MM6 n1 on(MH=1) net088=0-VSS
          0.324     0.463    0.000    0.324    0.000  MM12 p2 on(CLK=0) clkn=1-VDD
          0.162     0.231    0.000    0.162    0.000  MM11 p1 on(net088=0) pd2=1-VDD
          0.162     0.231    0.000    0.162    0.000  MM10 p1 on(clkb=0) MH=1-pd2=1
          0.000     0.000    0.000    0.000    0.000  MM1 p3 off(clkn=1) MH=1-pu1=0.700V; MM3 p3 off(D=1) pu1=0.700V-VDD

MH = 1 puts VDD across the output pmos MM25 (Q = 0), the feedback
inverter's pmos MM7 (net088 = 0) and the input nmos MM4 (its other end
pd1 at 0 through MM5, on with D = 1); net088 = 0 turns off the clocked
inverter's nmos MM8, whose middle node pd3 sits near VDD through MM9:
96 of the 148 pW.  The clock buffer's off devices (MM13, MM0) are the
clock's, not the stored value's.

The clock gate with CLK high holding 1 (GCLK = 1):

    ICGx1_ASAP7_75t_R at (CLK * !ENA * !SE * GCLK), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=1, ENA=0, SE=0, GCLK=1
    latch:  MH=1, MS=0
            stores IQ=1 (MH = IQ, MS = !IQ); holding, each node reaches a rail only through a device the loop gates: MH from VDD through MM10, MM11; MS from VSS through MM6
            its values open 4 paths, 108.472 pW (37.9%): MM0 off(MH=1) gclkn=0-VDD 50.184; MM4 off(clkn=0) MH=1-pd1=0 34.920; MM7 off(MH=1) MS=0-VDD 12.546; MM8 off(MS=0) pd3=0.665V-VSS 10.823
    solved by current balance: floating (between off devices) pu1 0.7000 V; driven weakly pd3 0.6655 V
    total 286.564 pW: VDD part 283.038, inputs part 3.526 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     229.261   80.0%  (section 2.2)
      gate tunnelling               11.449    4.0%  (section 2.3)
      junction/GIDL                 45.854   16.0%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (22; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         50.184    71.691   50.155    0.029    0.000  MM16 p4 off(CLK=1) gclkn=0-VDD
         50.184    71.691   50.155    0.029    0.000  MM0 p4 off(MH=1) gclkn=0-VDD
         37.638    53.768   37.616    0.022    0.000  MM21 p3 off(CLK=1) clkn=0-VDD
         34.920    49.885   21.529    0.713   12.678  MM24 n3 off(gclkn=0) GCLK=1-VSS
         34.920    49.885   21.529    0.713   12.678  MM4 n3 off(clkn=0) MH=1-pd1=0
         23.280    33.257   14.353    0.475    8.452  MM27 n2 off(SE=0) net0121=1-VSS
         23.280    33.257   14.353    0.475    8.452  MM19 n2 off(ENA=0) net0121=1-VSS
         12.546    17.923   12.539    0.007    0.000  MM7 p1 off(MH=1) MS=0-VDD
         10.823    15.462    7.034    0.194    3.595  MM9 n1 on(CLK=1) MH=1-pd3=0.665V; MM8 n1 off(MS=0) pd3=0.665V-VSS
          1.158     1.654    0.000    1.158    0.000  MM2 n3 on(CLK=1) gclkn=0-net0140=0
          1.158     1.654    0.000    1.158    0.000  MM12 n3 on(MH=1) net0141=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM14 n3 on(MH=1) net0140=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM13 n3 on(CLK=1) gclkn=0-net0141=0
          1.158     1.654    0.000    1.158    0.000  MM5 n3 on(net0121=1) pd1=0-VSS
          3.001 pW in the other 8 paths

MH = 1 turns off MM0, one of the two pmos of GCLK's nand (the other,
MM16, is off by CLK): 50 pW; with the feedback inverter's pmos MM7, the
clocked inverter's nmos MM8 and the input nmos MM4, the held 1 opens 108
of the 287 pW.  With CLK low the latch is transparent, driven through
the input stage MM1 and MM3 from ENA | SE:

    ICGx1_ASAP7_75t_R at (!CLK * ENA * !SE * !GCLK), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, ENA=1, SE=0, GCLK=0
    latch:  MH=1, MS=0
            stores IQ=1 (MH = IQ, MS = !IQ); transparent, driven from outside the loop: MH from VDD through MM1, MM3, follows ENA, SE
            its values open 3 paths, 52.061 pW (23.0%): MM5 off(net0121=0) pd1=0.665V-VSS 32.470; MM7 off(MH=1) MS=0-VDD 12.546; MM9 off(CLK=0) MH=1-pd3=0.027V 7.046
    solved by current balance: floating (between off devices) pd3 0.0270 V; driven weakly pd1 0.6655 V
    total 226.773 pW: VDD part 225.986, inputs part 0.786 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     163.482   72.1%  (section 2.2)
      gate tunnelling               10.227    4.5%  (section 2.3)
      junction/GIDL                 53.064   23.4%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (22; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         37.638    53.768   37.616    0.022    0.000  MM25 p3 off(gclkn=1) GCLK=0-VDD
         34.920    49.885   21.529    0.713   12.678  MM2 n3 off(CLK=0) gclkn=1-net0140=0
         34.920    49.885   21.529    0.713   12.678  MM13 n3 off(CLK=0) gclkn=1-net0141=0
         34.920    49.885   21.529    0.713   12.678  MM20 n3 off(CLK=0) clkn=1-VSS
         32.470    46.385   21.103    0.581   10.785  MM5 n3 off(net0121=0) pd1=0.665V-VSS; MM4 n3 on(clkn=1) MH=1-pd1=0.665V
         25.092    35.845   25.077    0.014    0.000  MM26 p2 off(ENA=1) net0121=0-nos1=1
         12.546    17.923   12.539    0.007    0.000  MM7 p1 off(MH=1) MS=0-VDD
          7.046    10.065    2.560    0.240    4.246  MM9 n1 off(CLK=0) MH=1-pd3=0.027V; MM8 n1 off(MS=0) pd3=0.027V-VSS
          1.158     1.654    0.000    1.158    0.000  MM12 n3 on(MH=1) net0141=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM14 n3 on(MH=1) net0140=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM24 n3 on(gclkn=1) GCLK=0-VSS
          0.772     1.103    0.000    0.772    0.000  MM19 n2 on(ENA=1) net0121=0-VSS
          0.648     0.925    0.000    0.648    0.000  MM16 p4 on(CLK=0) gclkn=1-VDD
          0.486     0.694    0.000    0.486    0.000  MM1 p3 on(CLK=0) MH=1-pu1=1
          1.843 pW in the other 8 paths

### Against direct runs

explain-latch-sum-1 and -2 judge every reachable state of DHLx1_R,
ICGx1_R and ICGx4DC_R as explain-sum-1 and -2 judge the flip-flops: the
paths' sum and explain's total, VDD part and inputs part against the
direct run's (S4.1's limit), each mechanism over the paths and as
explain's total of it against the direct share (the .op with the card
less the .op with the card copy, S4.9's limit), and every transistor of
the netlist in exactly one path. explain-latch-direct-1 runs path_check
(GATE 160/161, each path against a direct run with an ammeter on each
terminal predict counts) on DHLx1_R !CLK&D&!Q and ICGx1_R and ICGx4DC_R
CLK&!ENA&!SE&GCLK. Measured (a script of the session above with
`otis::learn -stacks {1}`, `otis::verify::direct_runs` and
`otis::verify::path_points`, 2026-12-17, with the direct deck
otis/decks/cell_op.sp of the working tree at 17:51 UTC (`rshunt=1e15
klu`); the direct readings move by a few hundredths of a percent with
that deck's options (with `pivrel=1e-2` in place of `klu`, at 17:46, the
worst shares were -0.061 / -0.039, +0.064 / +0.177 and -0.317 / +0.443
pW)):

| cell | paths' sum against the direct total, worst | gate tunnelling share, worst (pW) | junction/GIDL share, worst (pW) | path_check (state): paths, worst (pW) |
|---|---|---|---|---|
| DHLx1_ASAP7_75t_R | -0.119% | +0.073 | +0.102 | !CLK&D&!Q: 14, -0.0060 |
| ICGx1_ASAP7_75t_R | -0.075% | +0.052 | +0.104 | CLK&!ENA&!SE&GCLK: 22, -0.0066 |
| ICGx4DC_ASAP7_75t_R | -0.047% | -0.282 | +0.778 | CLK&!ENA&!SE&GCLK: 54, -0.0126 |

The inputs part agrees within 0.0003 pW in every state. The state !CLK
!ENA !SE !GCLK of ICGx4DC_R did not converge at reltol 1e-4 with the
card or either copy; verify ran it again at 1e-3 (OTIS-152). The limits
are max(5%, 1 pW) for the sums and parts, max(10%, 1 pW) for a share and
a path.

## The scan and set/reset flops (issue 9)

### What explain adds for them

Under each storage loop explain now says one of three things, read off
the circuit in the state (`otis::explain::Reading`):

- **forced** by the clear or the preset: a node of the loop is tied to
  the rail of its value through devices that are on, that no node of the
  loop gates, and whose gates are made of the clock and the clear and
  preset pins only (what a gate is made of is read off the circuit:
  `Cones`, the pins and loops that reach it through the gates of the
  devices that drive it; SEn is made of SE, clkn and clkb of CLK), one of
  them gated by a clear or preset pin.  Whatever the data and the loop's
  own values, that path holds the node.  explain names the pin with its
  value and which Liberty attribute it is, read from the function's
  `ff` group (`::otis::netlist::function CELL`, its `seq`): for
  DFFASRHQNx1, clear "!RESETN" and preset "!SETN".  The path may pass
  into another loop's node through a pass device: with CLK high and
  SETN low the slave's SH is tied to VDD through the pass pair (explain
  names its nmos MM12, the first it finds; the pmos MM13 is on too) and
  the master's MM47;
- **transparent**, driven from outside the loop, and now what each such
  node **follows**: the devices that every conducting path from the node
  to a source (a rail, an input pin, or a node of another storage loop,
  where the search stops) passes, and the pins their gates are made of,
  the clock's left out.  A pin that gates a conducting device and also
  an off device of the same type in the node's channel-connected group
  selects between branches, and is named as selecting, not followed;
- **holding**, as before.

In the scan flops the master's input is a clocked AOI mux: MH goes to
VSS through MM4 (clkn) and one of the branches {MM29 (D), MM28 (SEn)}
and {MM5 (SI), MM0 (SE)}, and to VDD through MM1 (clkb), {MM27 (SI) ||
MM3 (SE)} and {MM26 (D) || MM2 (SEn)} (SDFHx1_R; SDFL the same with the
clock phases swapped).  With SE high the branch of SI conducts and SE
gates its conducting device MM0 and, through SEn, the off MM28 beside
it: explain says MH follows SI, SE=1 selecting it; with SE low, D.

The set/reset flop DFFASRHQNx1 (the kit's netlist, its RESETn and SETn
renamed to the Liberty's RESETN and SETN by `::otis::netlist::check`):
the master's MS is NAND(MH, SETN) always (MM47, a pmos from VDD gated by
SETN, in parallel with MM6), MH is NAND(MS, RESETN) while the master
holds (CLK high: MM10, gated by clkb, and MM11, gated by RESETN, from
VDD); the slave's SS is NAND(SH, RESETN) always (MM26), SH is NAND(SS,
SETN) while the slave holds (CLK low: MM29 and MM16).  So, read off the
circuit in each reachable state:

| CLK | RESETN | SETN | master | slave (stores IQ) | QN |
|---|---|---|---|---|---|
| 0 | 0 | 1 | transparent, follows D | forced by the clear (SS through MM26) | 1 |
| 0 | 1 | 0 | forced by the preset (MS through MM47), MH follows D | forced by the preset (SH through MM29, MM16) | 0 |
| 0 | 0 | 0 | forced by the preset (MS), MH follows D | forced by both: SH=1, SS=1 | 0 |
| 1 | 0 | 1 | forced by the clear (MH through MM10, MM11) | forced by the clear (SS), SH follows the master | 1 |
| 1 | 1 | 0 | forced by the preset (MS through MM47) | forced by the preset (SH through MM12, MM47) | 0 |
| 1 | 0 | 0 | forced by both (MH through MM10, MM11; MS through MM47) | forced by both: SH=1, SS=1 | 0 |

With the clear and the preset both active, both slave nodes sit at 1
(SS = NAND(SH, RESETN) is 1 with RESETN low, SH = NAND(SS, SETN) is 1
with SETN low), so SS, !IQ in every other state, is not !IQ there;
explain says so, and prints what the Liberty's clear_preset_var1 and
clear_preset_var2 say the cell holds (H and L: IQ=1, IQN=0, so QN=0).
The carriers of IQ (`Carries`) are read over the states where both are
not active, for that reason.  These are readings of the logic solve; the
direct `.op` runs of explain-new-direct-1 (below) hold every node at the
solve's value, release it and check that it stays at its rail (OTIS-63,
otis/verify.tcl): in DFFASRHQNx1_SL's four states with both active, SH
and SS stayed at 1.

### The two readings agree, or explain stops

explain checks, in every state, the circuit's reading against the
function's (`otis::explain::Agree`):

- a loop forced through a pin must be forced by a clear or preset that
  names the pin and is true in the state; each clear or preset true in
  the state must force the loop that stores IQ (the slave) through one
  of its pins; and that loop's carrier of IQ must sit at the value the
  Liberty gives (clear 0, preset 1, both clear_preset_var1).  Otherwise
  OTIS STATE 178, naming the loop, the path and the attribute;
- a transparent loop that is not forced must follow input pins that the
  function stores (next_state's, data_in's, the statetable's inputs) or
  another storage loop.  Otherwise OTIS STATE 179.

tests/explain.test checks both readings on every reachable state of the
99 built cells (1488 states), without a session (the loops and the
logic solve use the netlists only):

- explain-mode-1: each storage loop forced, holding or transparent as
  read off the circuit against the function: a slave or a latch forced
  by exactly the clear and preset pins the function makes active; a
  master by those the netlist's devices give (the test reads them: a
  pmos gated by the pin from VDD to a master node, MM47, or from VDD to
  a node a clocked pmos that is on joins to one, MM11 then MM10); any
  other by the latch enable, the flip-flop clock, the clock gate
  statetable (2508 loop-states, 66 forced);
- explain-follows-1: each transparent loop: the master or latch follows
  what the function stores in the state (for the scan flops the pin of
  next_state's mux that SE selects, the test splitting next_state on
  the one pin whose two cofactors are single pins, SE as the select
  from both readings); the slave follows the master; and a node relates
  to the pin it follows the same way (here always the complement) in
  every state of the cell;
- explain-asr-1: DFFASRHQNx1 in R, L and SL: the values of SH and SS
  under the clear, the preset, both and neither, and the Liberty names;
- explain-agree-1 to -5: Agree raises nothing on the 1488 states; and
  planted functions and readings (given in the test): clear_preset_var1
  L fails the 4 states of DFFASRHQNx1_R with both active (178), the
  other 16 pass; the preset's sense inverted fails all 20 (178); one
  state's reading with the slave's forced path taken out fails that
  state alone (178); SDFHx1_R with next_state "D" fails the 8 states
  with CLK low and SE high (179), with "SI" the 8 with SE low.

### Examples at tt

A session as S1's with `otis::cells {SDFHx1_ASAP7_75t_R
DFFASRHQNx1_ASAP7_75t_R}` (`TCLLIBPATH=$PWD tclsh`: corner tt, cells,
`otis::learn -stacks {1 2 3}`, `otis::predict -states all`, then
`otis::explain SDFHx1_ASAP7_75t_R {!CLK&!D&SE&SI&!QN}` and
`otis::explain DFFASRHQNx1_ASAP7_75t_R {!CLK&D&!RESETN&!SETN&!QN}`;
2026-12-17).  The scan flop with its master transparent on SI:

    SDFHx1_ASAP7_75t_R at (!CLK * !D * SE * SI * !QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, D=0, SE=1, SI=1, QN=0
    master: MH=0, MS=1
            transparent, driven from outside the loop: MH from VSS through MM4, MM5, MM0, follows SI (MH = !SI; SE=1 selects it)
            its values open 3 paths, 86.919 pW (38.4%): MM27 off(SI=1) net0120=0.043V-net0141=1 + MM3 off(SE=1) net0120=0.043V-net0141=1 71.381; MM6 off(MH=0) MS=1-VSS 11.640; MM10 off(clkn=1) MH=0-pd2=0.670V 3.899
    slave:  SH=1, SS=0
            stores IQ=1 (SH = IQ, SS = !IQ); holding, each node reaches a rail only through a device the loop gates: SH from VDD through MM18, MM19; SS from VSS through MM14
            its values open 3 paths, 61.007 pW (27.0%): MM25 off(SH=1) QN=0-VDD 37.638; MM15 off(SH=1) SS=0-VDD 12.546; MM16 off(SS=0) pd5=0.665V-VSS 10.823
    solved by current balance: floating (between off devices) net0166 0.0000 V, pd2 0.6704 V; driven weakly pd5 0.6655 V, net0120 0.0427 V
    total 226.114 pW: VDD part 223.365, inputs part 2.748 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     191.566   84.7%  (section 2.2)
      gate tunnelling                9.823    4.3%  (section 2.3)
      junction/GIDL                 24.724   10.9%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (27; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         71.381   101.972   71.342    0.038    0.000  MM27 p3 off(SI=1) net0120=0.043V-net0141=1; MM3 p3 off(SE=1) net0120=0.043V-net0141=1; MM1 p3 on(clkb=0) MH=0-net0120=0.043V
         37.638    53.768   37.616    0.022    0.000  MM25 p3 off(SH=1) QN=0-VDD
         25.092    35.845   25.077    0.014    0.000  MM22 p2 off(clkn=1) clkb=0-VDD
         23.280    33.257   14.353    0.475    8.452  MM20 n2 off(CLK=0) clkn=1-VSS
         12.546    17.923   12.539    0.007    0.000  MM31 p1 off(SE=1) SEn=0-VDD
         12.546    17.923   12.539    0.007    0.000  MM15 p1 off(SH=1) SS=0-VDD
         11.640    16.628    7.176    0.238    4.226  MM6 n1 off(MH=0) MS=1-VSS
         10.823    15.462    7.034    0.194    3.595  MM16 n1 off(SS=0) pd5=0.665V-VSS; MM17 n1 on(clkn=1) SH=1-pd5=0.665V
          8.927    12.753    0.000    0.475    8.452  MM12 n1 off(clkb=0) MS=1-SH=1
          3.899     5.569    3.890    0.009    0.000  MM10 p1 off(clkn=1) MH=0-pd2=0.670V; MM11 p1 off(MS=1) pd2=0.670V-VDD
          1.158     1.654    0.000    1.158    0.000  MM0 n3 on(SE=1) net0167=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM24 n3 on(SH=1) QN=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM4 n3 on(clkn=1) MH=0-net0118=0
          1.158     1.654    0.000    1.158    0.000  MM5 n3 on(SI=1) net0118=0-net0167=0
          3.711 pW in the other 13 paths

The same with SE low (`{!CLK&D&!SE&!SI&!QN}`), the master's lines:

    SDFHx1_ASAP7_75t_R at (!CLK * D * !SE * !SI * !QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, D=1, SE=0, SI=0, QN=0
    master: MH=0, MS=1
            transparent, driven from outside the loop: MH from VSS through MM4, MM29, MM28, follows D (MH = !D; SE=0 selects it)

The set/reset flop with the clear and the preset both active and CLK
low:

    DFFASRHQNx1_ASAP7_75t_R at (!CLK * D * !RESETN * !SETN * !QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=0, D=1, RESETN=0, SETN=0, QN=0
    master: MH=0, MS=1
            forced by the preset (SETN=0: the Liberty's preset "!SETN"): MS from VDD through MM47 (SETN=0), whatever the data and the loop's own values; MH driven from outside the loop, from VSS through MM4, MM5, follows D (MH = !D)
            its values open 3 paths, 75.462 pW (34.3%): MM3 off(D=1) pu1=0.030V-VDD 36.279; MM10 off(clkb=1) MH=0-net19=1 25.092; MM7 off(MH=0) net55=0.027V-MS=1 14.092
    slave:  SH=1, SS=1
            stores IQ=1 (SH = IQ, SS = !IQ but with clear and preset both active, here SS=1); forced by the preset (SETN=0: the Liberty's preset "!SETN") and the clear (RESETN=0: the Liberty's clear "!RESETN"): SH from VDD through MM29, MM16 (SETN=0); SS from VDD through MM26 (RESETN=0), whatever the data and the loop's own values
            clear and preset both active: SH=1, SS=1 (both nodes at 1); the Liberty's clear_preset_var1 H and clear_preset_var2 L: IQ=1, IQN=0, so QN=0
            its values open 3 paths, 80.931 pW (36.7%): MM25 off(SH=1) QN=0-VDD 37.638; MM14 off(SETN=0) VSS-net56=0.665V 21.647; MM27 off(RESETN=0) VSS-net54=0.665V 21.647
    solved by current balance: floating (between off devices) net55 0.0270 V, net59 0.0016 V, net58 0.0016 V; driven weakly net54 0.6655 V, net57 0.6655 V, net56 0.6655 V, pu1 0.0295 V
    total 220.263 pW: VDD part 219.085, inputs part 1.178 (S2.8)
    by mechanism, after "Leakage Current in Deep-Submicron CMOS Circuits":
      subthreshold (with DIBL)     171.639   77.9%  (section 2.2)
      gate tunnelling                8.847    4.0%  (section 2.3)
      junction/GIDL                 39.776   18.1%  (sections 2.1, 2.5)
    card flags, read from 7nm_TT.pm (nmos_rvt, pmos_rvt): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off
      junction parameters (jss ... jtsswgd): none in the card (the model's defaults)
    leaking paths, largest first (25; the first 14, -full for all):
             pW        pA   subthr     gate  jn/GIDL  devices: nodes
         37.638    53.768   37.616    0.022    0.000  MM25 p3 off(SH=1) QN=0-VDD
         36.279    51.827   36.259    0.020    0.000  MM3 p3 off(D=1) pu1=0.030V-VDD; MM1 p3 on(clkn=0) MH=0-pu1=0.030V
         25.092    35.845   25.077    0.014    0.000  MM22 p2 off(clkb=1) clkn=0-VDD
         25.092    35.845   25.077    0.014    0.000  MM10 p2 off(clkb=1) MH=0-net19=1
         23.280    33.257   14.353    0.475    8.452  MM20 n2 off(CLK=0) clkb=1-VSS
         21.647    30.924   14.069    0.388    7.190  MM28 n2 on(clkb=1) SH=1-net57=0.665V; MM18 n2 on(SS=1) net56=0.665V-net57=0.665V; MM14 n2 off(SETN=0) VSS-net56=0.665V
         21.647    30.924   14.069    0.388    7.190  MM15 n2 on(SH=1) net54=0.665V-SS=1; MM27 n2 off(RESETN=0) VSS-net54=0.665V
         14.092    20.131    5.120    0.480    8.492  MM7 n2 off(MH=0) net55=0.027V-MS=1; MM46 n2 off(SETN=0) VSS-net55=0.027V
          8.927    12.753    0.000    0.475    8.452  MM12 n1 off(clkn=0) MS=1-SH=1
          1.158     1.654    0.000    1.158    0.000  MM24 n3 on(SH=1) QN=0-VSS
          1.158     1.654    0.000    1.158    0.000  MM4 n3 on(clkb=1) MH=0-pd1=0
          1.158     1.654    0.000    1.158    0.000  MM5 n3 on(D=1) pd1=0-VSS
          0.772     1.103    0.000    0.772    0.000  MM23 n2 on(clkb=1) clkn=0-VSS
          0.382     0.546    0.000    0.382    0.000  MM9 n1 off(clkn=0) MH=0-net59=0.002V; MM0 n1 on(MS=1) net58=0.002V-net59=0.002V; MM2 n1 off(RESETN=0) VSS-net58=0.002V
          1.943 pW in the other 11 paths

SETN low ties MS to VDD through MM47 and SH to VDD through MM29 (on
with CLK low) and MM16; RESETN low ties SS to VDD through MM26: both
slave nodes at 1.  The off devices the forcing leaves behind leak:
MM14 and MM27, the nmos of the two slave nands gated by SETN and
RESETN, 21.6 pW each, their drains (net56, net54) at 0.665 V.  With RESETN low
alone and CLK high (`{CLK&D&!RESETN&SETN&QN}`), the loops' lines:

    DFFASRHQNx1_ASAP7_75t_R at (CLK * D * !RESETN * SETN * QN), corner tt (7nm_TT.pm, 0.7 V); powers in pW
    pins: CLK=1, D=1, RESETN=0, SETN=1, QN=1
    master: MH=1, MS=0
            forced by the clear (RESETN=0: the Liberty's clear "!RESETN"): MH from VDD through MM10, MM11 (RESETN=0), whatever the data and the loop's own values; MS held by the loop, from VSS through MM7, MM46
            its values open 4 paths, 79.122 pW (40.7%): MM4 off(clkb=0) MH=1-pd1=0 34.920; MM47 off(SETN=1) VDD-MS=0 25.092; MM6 off(MH=1) VDD-MS=0 12.546; MM0 off(MS=0) net58=0.027V-net59=0.675V 6.565
    slave:  SH=0, SS=1
            stores IQ=0 (SH = IQ, SS = !IQ); forced by the clear (RESETN=0: the Liberty's clear "!RESETN"): SS from VDD through MM26 (RESETN=0), whatever the data and the loop's own values; SH driven from outside the loop, from VSS through MM12, MM7, MM46, follows the master (SH = MS)
            its values open 3 paths, 59.171 pW (30.5%): MM24 off(SH=0) QN=1-VSS 34.920; MM15 off(SH=0) net54=0.027V-SS=1 14.092; MM29 off(clkn=1) SH=0-net37=0.677V 10.160

### Against direct runs and predict

explain-new-sum-1 runs explain on every reachable state of the 27 new
cells (828 states, a session of its own with `otis::learn -stacks
{1}`): the paths add up to the total otis::predict stored for the state,
as does explain's total; each path's mechanisms to its power, each
mechanism over the paths to explain's, the split to the total, all
within 1e-6 pW; every transistor of the netlist in exactly one path.
explain-new-sum-2 plants the limit: one path off by 1e-6 pW x (1 +
1e-3) either way fails, x (1 - 1e-3) passes, a path dropped or given
twice fails.  explain-new-direct-1 judges every state of SDFHx1_R,
SDFLx1_L and DFFASRHQNx1_SL against direct runs as explain-sum-1 does
the flops.  Measured (a script of that session with
`otis::verify::direct_runs`, the card and its two copies; 2026-12-17;
the direct decks came from the deck cache copied from the lead's run
folder; SDFHx1_R !CLK !D SE !SI QN ran at reltol 1e-3, OTIS-152):

| cell | states | paths' sum against the direct total, worst | gate tunnelling share, worst (pW) | junction/GIDL share, worst (pW) | inputs part, worst (pW) |
|---|---|---|---|---|---|
| SDFHx1_ASAP7_75t_R | 32 | +0.550% | +0.072 | +0.437 | -0.0034 |
| SDFLx1_ASAP7_75t_L | 32 | +0.580% | -0.165 | +0.928 | -0.0069 |
| DFFASRHQNx1_ASAP7_75t_SL | 20 | -0.185% | -0.189 | +0.527 | +0.0017 |

The limits are S4.1's, max(5%, 1 pW), for the sums and parts, and
S4.9's, max(10%, 1 pW), for a share.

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
