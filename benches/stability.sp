stability of the multivibrator replica loop and the ring duty loop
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

* loop break
* the choke keeps the loop closed for the operating point and is far above the amplifier's output resistance down to 1 Hz
lbreak vamp vg 1e9
cinject vg inject 1
vinject inject 0 dc 0 ac 1

* duty loop, opened at its amplifier output
* A transient finds the settled vctl and the gain from vctl to the mean of fast
* with vctl held 20 mV either side. For the ac test a source of that gain takes
* over fast through 1 mohm, so the oscillating path is replaced by its average.
xring VDD 0 iring fast sonchaos_ring
vhold hold 0 0.9
rhold hold xring.vctl 1e12
vmid mid 0 0.9
vquiet quiet 0 0.9
eplant drive mid dutyg quiet 1
rdrive drive fast 1e12
lduty xring.vctl dutyg 1e9
cduty dutyg dutyinject 1
vduty dutyinject 0 dc 0 ac 0

.control
save v(fast) v(xring.ref) v(xring.vctl) v(VDD)
tran 20p 500n
meas tran quiet avg v(xring.vctl) from=400n to=500n
meas tran vref avg v(xring.ref) from=400n to=500n
let half = v(VDD)[0] / 2
let low = quiet - 0.02
let high = quiet + 0.02
set quiet = $&quiet
set vref = $&vref
set half = $&half
set low = $&low
set high = $&high
alter rhold = 10
alter vhold dc = $low
tran 20p 90n
meas tran ta when v(fast)=$half rise=2 td=20n
meas tran tb when v(fast)=$half rise=10 td=20n
meas tran fastlow avg v(fast) from=$&ta to=$&tb
set fastlow = $&fastlow
alter vhold dc = $high
tran 20p 90n
meas tran ta when v(fast)=$half rise=2 td=20n
meas tran tb when v(fast)=$half rise=10 td=20n
meas tran fasthigh avg v(fast) from=$&ta to=$&tb
let duty_plant_gain = (fasthigh - $fastlow) / ($high - $low)
set duty_plant_gain = $&duty_plant_gain
alter eplant gain = $duty_plant_gain
alter vquiet dc = $quiet
alter vmid dc = $vref
alter rhold = 1e12
alter rdrive = 1m

save v(vamp) v(vg) v(xring.vctl) v(dutyg)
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
set replica = $&phase_margin_deg

alter vinject acmag = 0
alter vduty acmag = 1
ac dec 40 1k 1g
let dutyloop = -v(xring.vctl) / v(dutyg)
let dutygain = abs(dutyloop)
let dutyphase = 180 / pi * cph(dutyloop)
meas ac duty_ugf when dutygain=1 fall=1
meas ac duty_phase_ugf find dutyphase at=duty_ugf
meas ac duty_gain_1k find dutygain at=1e3
let duty_phase_margin_deg = 180 + duty_phase_ugf
let duty_unity_gain_mhz = duty_ugf / 1e6
let duty_dc_loop_gain_db = 20 * log10(duty_gain_1k)

print duty_phase_margin_deg duty_unity_gain_mhz duty_dc_loop_gain_db
echo "duty_plant_gain = $duty_plant_gain"

let phase_margin_deg = $replica
if duty_phase_margin_deg < phase_margin_deg
  let phase_margin_deg = duty_phase_margin_deg
end
print phase_margin_deg
.endc
.end
