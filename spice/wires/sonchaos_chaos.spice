cw_x x VSS 8f
cw_xb xb VSS 8f
cw_y y VSS 12f
cw_yb yb VSS 12f
cw_z z VSS 10f
cw_zb zb VSS 10f
cw_xc xc VSS 4f
cw_yc yc VSS 4f
cw_zc zc VSS 4f
cw_sn1 sn1 VSS 3f
cw_sn2 sn2 VSS 3f
cw_sg1a sg1a VSS 3f
cw_sg1b sg1b VSS 3f
cw_sg2a sg2a VSS 3f
cw_sg2b sg2b VSS 3f
cw_ich ich VSS 8f
cw_ia ia VSS 6f
cw_ib ib VSS 6f
cw_xg xg VSS 4f
cw_yg yg VSS 4f
cw_zg zg VSS 4f
