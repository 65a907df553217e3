* hopnap rewake: wake, then EN low for 5 us between two clock edges

.include ../spice/hopnap.spice

.param vccd=1.8
.param tclk={1/32768}

* supply and load
vsup vsup 0 {vdd}
rsup vsup vdd 10
x1 vdd 0 en vref hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pin drivers
* clock edges fall at 5 us plus whole periods, so 615.3 and 645.8 us bracket the pulse
ven en_src 0 pwl(0 0 20u 0 20.01u {vdd} 625u {vdd} 625.01u 0 630u 0 630.01u {vdd})
vclk clk_src 0 pulse(0 {vccd} 5u 10n 10n {tclk/2-10n} {tclk})
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
ren en_src en 1k
rclk clk_src clk32k 1k
rrst rst_src rst_n 1k

* ready timer, CYCLES = 17
* Each bridge switches at one threshold. A gap between in_low and in_high gives
* X while an edge is in flight, and Icarus then counts every clock edge twice.
.model bridge_vccd adc_bridge in_low=0.9 in_high=0.9
.model bridge_en adc_bridge in_low=0.65 in_high=0.65
aclk [clk32k rst_n] [clk32k_d rst_n_d] bridge_vccd
aen [en] [en_d] bridge_en
.model tie_high d_pullup
.model tie_low d_pulldown
ahigh one tie_high
alow zero tie_low
* ivlng takes inputs in port order, then outputs, vectors MSB first
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/ready_timer.vvp"]
atimer [clk32k_d en_d rst_n_d one zero zero zero one] [ready_d] timer
.model bridge_out dac_bridge out_low=0 out_high={vccd}
aready [ready_d] [ready] bridge_out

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
