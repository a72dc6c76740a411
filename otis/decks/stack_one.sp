* @TAG@: @DEPTH@ x @MODEL@ nfin=@NFIN@ in series, all off
vms_@TAG@ s0_@TAG@ 0 0
gt_@TAG@ 0 top_@TAG@ topr 0 @GN@
rt_@TAG@ top_@TAG@ 0 @RN@
@DEVICES@
