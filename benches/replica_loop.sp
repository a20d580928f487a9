replica loop stability of the multivibrator
.include core.cir

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg

* trim code 7
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 0 trim3 1k

xcore vdd iref trim0 trim1 trim2 trim3 vamp vg slow iring sonchaos_core
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop break
* the choke keeps the loop closed for the operating point and is far above the amplifier's output resistance down to 1 Hz
lbreak vamp vg 1e9
cinject vg inject 1
vinject inject 0 dc 0 ac 1

.control
save v(vamp) v(vg)
* an op of its own first: the ac run's own op found the replica amplifier at its rail at ff, 1.98 V, -20 C
op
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
let replica_phase_margin_deg = phase_margin_deg
print replica_phase_margin_deg unity_gain_mhz dc_loop_gain_db
.endc
.end
