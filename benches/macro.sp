* sonchaos whole macro at work
* the macro bench adds the logic netlist for the corner
.include ../spice/sonchaos.spice

* supply ramp, ideal: through 1 ohm the device load took 41% longer on a 4 us cut
vramp vdd 0 pwl(0 0 1u {vdd})

* reference, 10 uA of 10 Mohm
iref vdd iref 10u
rrefpar vdd iref 10meg

* trim code 7
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 0 trim3 1k

* 50 MHz clock with 0.2 ns edges through 50 ohm, reset released at 2 us
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 2u 0 2.0002u {vdd})
rrst rstsrc rst_n 50
rstart 0 count_start 1k

xdut vdd 0 iref clk rst_n count_start trim0 trim1 trim2 trim3 rnd rnd_valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count_done
+ sonchaos

* outputs into the next stage's inputs
crnd rnd 0 5f
cvalid rnd_valid 0 5f
cdone count_done 0 5f

* KLU factors the extracted blocks' matrix about three times faster than Sparse 1.3
* bypass skips a device whose terminal voltages did not move, as in the idle period counter
.option klu bypass=1

.control
* xspice devices of a co-simulated logic would lower trtol to 1, so keep the transistor runs' 7
set xtrtol=7
save v(clk) v(rnd) v(rnd_valid) v(xdut.slow) v(xdut.fast) v(xdut.xchaos.x) v(xdut.xchaos.xb)
+ v(xdut.xchaos.y) v(xdut.xchaos.yb) v(xdut.xchaos.z) v(xdut.xchaos.zb) i(vramp)
* steps set by the truncation error up to 1 ns; a 100 ps cap doubled the time points
tran 1n 15u uic
meas tran idd_avg avg i(vramp) from=5u to=15u
let idd_ua = -1e6 * idd_avg
print idd_ua
set wr_singlescale
set wr_vecnames
let chaos_x = v(xdut.xchaos.x) - v(xdut.xchaos.xb)
let chaos_y = v(xdut.xchaos.y) - v(xdut.xchaos.yb)
let chaos_z = v(xdut.xchaos.z) - v(xdut.xchaos.zb)
wrdata macro.dat v(clk) v(rnd) v(rnd_valid) v(xdut.slow) chaos_x chaos_y chaos_z
.endc
.end
