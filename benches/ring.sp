ring oscillator frequency and duty at the sampler input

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
xdut VDD 0 iring fast sonchaos_ring

* sampler with its clock held low
rclk clk 0 1k
xsampler clk fast 0 0 VDD VDD raw sky130_fd_sc_hd__dfxtp_1

.control
save v(fast) v(VDD)
tran 1p 700n 0 20p
linearize v(fast) v(VDD)

* rising edges 11 and 51 from a running count of rising crossings
let half = v(VDD)[0] / 2
let last = length(time) - 1
let high = v(fast)[1, last] gt half
let rising = high * (v(fast)[0, last - 1] le half)
let step = time[1] - time[0]
let count = length(high)

* the index as scale turns integ into a running sum
let index = vector(count)
setscale index
let rises = integ(rising)
let after11 = rises gt 10.5
let after51 = rises gt 50.5
let t11 = time[count - mean(after11) * count]
let t51 = time[count - mean(after51) * count]
let hightime = step * count * (mean(high * after11) - mean(high * after51))

* nothing is printed unless 51 rising edges were seen, so a stopped ring fails
if rises[count - 1] gt 50.5
  let period_ns = (t51 - t11) / 40 * 1e9
  let freq_mhz = 1e3 / period_ns
  let duty_pct = 100 * hightime / (t51 - t11)
  print freq_mhz period_ns duty_pct
else
  echo "ring: fewer than 51 rising edges at the sampler input"
end
.endc
.end
