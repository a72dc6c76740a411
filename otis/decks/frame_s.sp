* @TAG@: source frame, @MODEL@ nfin=@NFIN@, gate at @VG@ V
vms_@TAG@ s_@TAG@ 0 0
gd_@TAG@ 0 d_@TAG@ dn sn @GN@
rd_@TAG@ d_@TAG@ 0 @RN@
vg_@TAG@ gr_@TAG@ 0 @VG@
eg_@TAG@ g_@TAG@ 0 gr_@TAG@ sn 1
gb_@TAG@ 0 b_@TAG@ br sn @GN@
rb_@TAG@ b_@TAG@ 0 @RN@
N@TAG@ d_@TAG@ g_@TAG@ s_@TAG@ b_@TAG@ @MODEL@ l=@L@ nfin=@NFIN@
