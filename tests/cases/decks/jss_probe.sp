* OTIS probe deck (jss_probe.tcl): does a junction current density move current with no junction areas?
* Four 3-fin nmos_rvt devices, each in a circuit of its own, biased
* alike: drain at @VDD@ V, gate, source and body at 0 V, so that the
* drain-body junction is reverse-biased by @VDD@ V.  Each terminal has a
* plain voltage source; the currents compared are read at the source and
* the body, both held at 0 V.  The instances give l and nfin only, as the
* kit's netlists do (no junction areas), but for circuits c and d.
*   a: nmos_rvt of the card as it is (no junction current density set)
*   b: nmos_rvt_jss, a copy of that model made at run time in the run
*      folder with "jss = 1e3" (A/m^2) added; nothing else changed
*   c: nmos_rvt_jss with junction areas given on the instance
*      (adej = asej = @AREA@ m^2): the diode then carries jss x area,
*      which shows that the probe sees the junction current when there is one
*   d: nmos_rvt of the card as it is, with the same junction areas
.include "@CARD@"
.include "@JSSCARD@"
.option temp=@TEMP@ reltol=1e-6 abstol=1e-18 vntol=1e-9 itl1=100 itl2=100
vd_a d_a 0 @VDD@
vg_a g_a 0 0
vs_a s_a 0 0
vb_a b_a 0 0
Na d_a g_a s_a b_a nmos_rvt l=2e-08 nfin=3
vd_b d_b 0 @VDD@
vg_b g_b 0 0
vs_b s_b 0 0
vb_b b_b 0 0
Nb d_b g_b s_b b_b nmos_rvt_jss l=2e-08 nfin=3
vd_c d_c 0 @VDD@
vg_c g_c 0 0
vs_c s_c 0 0
vb_c b_c 0 0
Nc d_c g_c s_c b_c nmos_rvt_jss l=2e-08 nfin=3 adej=@AREA@ asej=@AREA@
vd_d d_d 0 @VDD@
vg_d g_d 0 0
vs_d s_d 0 0
vb_d b_d 0 0
Nd d_d g_d s_d b_d nmos_rvt l=2e-08 nfin=3 adej=@AREA@ asej=@AREA@
.control
pre_set num_threads=1
pre_osdi @OSDI@
optran 1 1 1 0 1n 0
set numdgt=12
op
print i(vs_a) i(vb_a) i(vs_b) i(vb_b) i(vs_c) i(vb_c) i(vs_d) i(vb_d) > out.txt
quit
.endc
.end
