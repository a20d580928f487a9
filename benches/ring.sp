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
save v(fast)
tran 1p 1610n 0 20p
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(fast)
.endc
.end
