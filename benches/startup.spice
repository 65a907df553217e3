* hopnap start-up on a supply ramp, against a reference instance
.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* timing
.param t_ramp=1e-3
.param t_start=10u
.param t_end={t_start+t_ramp}
.param t_stop={t_end+700u}
.param vccd=1.8
.csparam t_end={t_end}
.csparam t_stop={t_stop}

* ramped instance, EN tied to its own supply
vsup vsup 0 pwl(0 0 {t_start} 0 {t_end} {vdd})
rsup vsup vdd 10
ren vdd en 1k
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* reference instance, steady supply and a wake at 20 us
vsupr vsupr 0 {vdd}
rsupr vsupr vddr 10
venr venr 0 pwl(0 0 20u 0 20.01u {vdd})
renr venr enr 1k
x2 vddr 0 enr vrefr trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xclr vrefr 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* timer clock and reset
vclk vclk 0 pulse(0 {vccd} 0 10n 10n {0.5/32768 - 10n} {1/32768})
rclk vclk clk32k 1k
vrst vrst 0 pwl(0 0 {t_end} 0 {t_end + 10n} {vccd})
rrst vrst rst_n 1k

* ready timer
.include ready_timer.inc

.control
set num_threads=1
save vref vrefr ready
tran 100n $&t_stop

* band from the reference instance
let t_tail = t_stop - 100u
meas tran centre avg v(vrefr) from=$&t_tail to=$&t_stop
let band = 0.005 * centre

* last exit from the band
let outside = abs(v(vref) - centre) gt band
let settle = vecmax(time * outside) - t_end
if settle < 0
  let settle = 0
end
let settle_us = 1e6 * settle
echo "settle_us = $&settle_us"

meas tran vref_v avg v(vref) from=$&t_tail to=$&t_stop

* READY against the settle time
let t_ready = -1
meas tran t_ready when v(ready)=0.9 rise=1
if t_ready > 0
  let ready_margin_us = 1e6 * (t_ready - t_end - settle)
  echo "ready_margin_us = $&ready_margin_us"
end
.endc
.end
