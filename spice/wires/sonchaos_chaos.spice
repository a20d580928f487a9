cw_x x VSS 8f
cw_xb xb VSS 8f
cw_y y VSS 8f
cw_yb yb VSS 8f
cw_z z VSS 10f
cw_zb zb VSS 10f
cw_xc xc VSS 4f
cw_yc yc VSS 4f
cw_zc zc VSS 4f
cw_xg xg VSS 4f
cw_yg yg VSS 4f
cw_zg zg VSS 4f
cw_gx gx VSS 4f
cw_gxb gxb VSS 4f
cw_vn vn VSS 4f
cw_vp vp VSS 4f
cw_vt vt VSS 8f
cw_ich ich VSS 8f
cw_ia ia VSS 6f
cw_ib ib VSS 6f
