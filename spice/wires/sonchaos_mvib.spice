cw_a a VSS 10f
cw_b b VSS 10f
cw_da da VSS 6f
cw_db db VSS 6f
cw_vg vg VSS 5f
cw_irep irep VSS 3f
cw_ivref ivref VSS 3f
cw_rmid rmid VSS 2f
cw_imv imv VSS 6f
cw_atail atail VSS 1f
cw_pref pref VSS 1f
cw_prep prep VSS 1f
cw_nmir nmir VSS 1f
cw_ctail ctail VSS 1f
cw_cmir cmir VSS 1f
cw_c1 c1 VSS 2f
cw_comp comp VSS 2f
cw_sref sref VSS 1f
cw_srep srep VSS 1f
cw_nx nx VSS 1f
cw_px px VSS 1f
cw_sh sh VSS 1f
cw_sb sb VSS 1f
