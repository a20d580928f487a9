cw_iring iring VSS 5f
cw_pb pb VSS 5f
cw_r1 r1 VSS 3f
cw_r2 r2 VSS 3f
cw_r3 r3 VSS 3f
cw_r4 r4 VSS 3f
cw_r5 r5 VSS 4f
cw_bf bf VSS 2f
