replica loop stability of the multivibrator

vdd VDD 0 {vdd}
iref VDD iref 10u
rref VDD iref 10meg

* trim code 7
vtrimhi trimhi 0 {vdd}
rtrim0 trim0 trimhi 1k
rtrim1 trim1 trimhi 1k
rtrim2 trim2 trimhi 1k
rtrim3 trim3 0 1k

xbias VDD 0 iref trim0 trim1 trim2 trim3 i0a i0b ima irep ivref imv ich iring sonchaos_bias
xchaos VDD 0 ich ima ia ib sonchaos_chaos
xmvib VDD 0 i0a i0b ia ib irep ivref imv vamp vg slow sonchaos_mvib
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampler slow 0 0 0 VDD VDD raw sky130_fd_sc_hd__dfxtp_1
cslow slow 0 10f

* loop break
* the choke keeps the loop closed for the operating point and is far above the amplifier's output resistance down to 1 Hz
lbreak vamp vg 1e9
cinject vg inject 1
vinject inject 0 dc 0 ac 1

.control
save v(vamp) v(vg)
ac dec 40 1 1g
let loop = -v(vamp) / v(vg)
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when gain=1 fall=1
meas ac phase_ugf find phase at=ugf
meas ac gain_1hz find gain at=1
let phase_margin_deg = 180 + phase_ugf
let unity_gain_mhz = ugf / 1e6
let dc_loop_gain_db = 20 * log10(gain_1hz)
print phase_margin_deg unity_gain_mhz dc_loop_gain_db
.endc
.end
