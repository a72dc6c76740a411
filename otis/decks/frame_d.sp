* @TAG@: drain frame, @MODEL@ nfin=@NFIN@, gate at @VG@ V
vmd_@TAG@ d_@TAG@ 0 0
gs_@TAG@ 0 s_@TAG@ sn dn @GN@
rs_@TAG@ s_@TAG@ 0 @RN@
vg_@TAG@ gr_@TAG@ 0 @VG@
eg_@TAG@ g_@TAG@ 0 gr_@TAG@ dn 1
gb_@TAG@ 0 b_@TAG@ br dn @GN@
rb_@TAG@ b_@TAG@ 0 @RN@
N@TAG@ d_@TAG@ g_@TAG@ s_@TAG@ b_@TAG@ @MODEL@ l=@L@ nfin=@NFIN@
