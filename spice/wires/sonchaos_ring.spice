cw_iring iring VSS 5f
cw_pb pb VSS 5f
cw_s1 s1 VSS 3f
cw_s2 s2 VSS 3f
cw_s3 s3 VSS 4f
cw_g1 g1 VSS 2f
cw_g2 g2 VSS 2f
cw_g3 g3 VSS 3f
cw_h1 h1 VSS 2f
cw_h2 h2 VSS 2f
cw_h3 h3 VSS 3f
cw_r r VSS 3f
cw_o1 o1 VSS 2f
cw_drv drv VSS 2f
cw_avg avg VSS 2f
cw_ref ref VSS 3f
cw_vctl vctl VSS 3f
