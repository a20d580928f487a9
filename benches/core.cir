* bias, chaos and multivibrator as the macro joins them, with the loads of slow
.subckt sonchaos_core vdd iref trim0 trim1 trim2 trim3 vamp vg slow iring
xbias vdd 0 iref trim0 trim1 trim2 trim3 a b ima irep ivref imv ich iring sonchaos_bias
xchaos vdd 0 ich ima a b sonchaos_chaos
xmvib vdd 0 a b irep ivref imv vamp vg slow sonchaos_mvib

* sampler clock and the synchroniser's first stage
xsampler slow 0 0 0 vdd vdd raw sky130_fd_sc_hd__dfxtp_1
xsync 0 slow vdd 0 0 vdd vdd meta sky130_fd_sc_hd__dfstp_1
.ends sonchaos_core
