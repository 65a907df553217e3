* hopnap rewake: wake, then EN low for 5 us between two clock edges

.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

.param vccd=1.8
.param tclk={1/32768}

* supply and load
vsup vsup 0 {vdd}
rsup vsup vdd 10
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pin drivers
* clock edges fall at 5 us plus whole periods, so 615.3 and 645.8 us bracket the pulse
ven en_src 0 pwl(0 0 20u 0 20.01u {vdd} 625u {vdd} 625.01u 0 630u 0 630.01u {vdd})
vclk clk_src 0 pulse(0 {vccd} 5u 10n 10n {tclk/2-10n} {tclk})
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
ren en_src en 1k
rclk clk_src clk32k 1k
rrst rst_src rst_n 1k

* ready timer
.include ready_timer.inc

* Gear, because with trapezoidal steps ngspice went back 0.5 ns behind the timer's
* clock after EN's falling edge at slow_cold, and the Icarus bridge stopped the run.
.option method=gear

.control
set num_threads=1
save v(vref) v(en) v(ready)
tran 0.2u 1.3m 0 0.5u

meas tran vref_v avg v(vref) from=1.2m to=1.3m
meas tran t_en when v(en)=0.65 rise=2
meas tran t_ready when v(ready)=0.9 rise=2

* last exit from the 0.5% band after the second rise
let band = 0.005*vref_v
let outside = abs(v(vref) - vref_v) gt band
let t_settle_us = (vecmax(time*outside) - t_en)*1e6
let ready_margin_us = (t_ready - t_en)*1e6 - t_settle_us

echo "t_settle_us = $&t_settle_us"
echo "ready_margin_us = $&ready_margin_us"
.endc

.end
