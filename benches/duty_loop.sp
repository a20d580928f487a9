duty loop stability of the ring

vdd VDD 0 {vdd}
iref VDD iref 10u
rref VDD iref 10meg

* trim code 7
vtrimhi trimhi 0 {vdd}
rtrim0 trim0 trimhi 1k
rtrim1 trim1 trimhi 1k
rtrim2 trim2 trimhi 1k
rtrim3 trim3 0 1k

* the multivibrator and chaos outputs are parked on the rails
xbias VDD 0 iref trim0 trim1 trim2 trim3 VDD VDD VDD VDD VDD 0 0 iring sonchaos_bias

* sampler with its clock held low
rclk clk 0 1k
xsampler clk fast 0 0 VDD VDD raw sky130_fd_sc_hd__dfxtp_1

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

alter vduty acmag = 1
save v(xring.vctl) v(dutyg)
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

.endc
.end
