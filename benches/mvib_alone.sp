multivibrator alone on bench currents

* supply ramp through 1 ohm
vramp ramp 0 pwl(0 0 1u {vdd})
rsupply ramp vdd 1

* currents of the bias block and a balanced chaos pair at code 7
isinka a 0 10u
isinkb b 0 10u
isinkrep irep 0 5u
isinkref ivref 0 5u
isource vdd imv 5u

xdut vdd 0 a b irep ivref imv vg vg slow sonchaos_mvib

* slow loaded by the sampler clock and the synchroniser's first stage
xsampler slow 0 0 0 vdd vdd raw sky130_fd_sc_hd__dfxtp_1
xsync 0 slow vdd 0 0 vdd vdd meta sky130_fd_sc_hd__dfstp_1

.control
save v(slow)
tran 2n 12u uic
set wr_singlescale
set wr_vecnames
wrdata mvib_alone.dat v(slow)
.endc
.end
