* hopnap wake: asleep, EN rises at 20 us, READY from the ready timer

.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

.param vccd=1.8
.param tclk={1/32768}
.csparam vdda_level={vdd}

* supply and load
vsup vsup 0 {vdd}
rsup vsup vdd 10
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pin drivers
ven en_src 0 pwl(0 0 20u 0 20.01u {vdd})
vclk clk_src 0 pulse(0 {vccd} 5u 10n 10n {tclk/2-10n} {tclk})
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
ren en_src en 1k
rclk clk_src clk32k 1k
rrst rst_src rst_n 1k

* ready timer
.include ready_timer.inc

.control
set num_threads=1
save v(vref) v(en) v(ready) v(x1.vref_hold)
tran 0.2u 1.2m 0 0.5u
wrdata wake.txt v(vref) v(ready)

meas tran vref_v avg v(vref) from=1.1m to=1.2m
meas tran t_en when v(en)=0.65 rise=1
meas tran t_ready when v(ready)=0.9 rise=1

* last exit from the 0.5% band
let band = 0.005*vref_v
let outside = abs(v(vref) - vref_v) gt band
let t_settle_us = (vecmax(time*outside) - t_en)*1e6
let ready_margin_us = (t_ready - t_en)*1e6 - t_settle_us

meas tran vref_peak max v(vref) from=20u to=1.2m
let overshoot_pct = 100*(vref_peak - vref_v)/vref_v

* EN edge and hold phase
* VREF_HOLD starts at VSS with VDDA and rises with it, so its release is its
* first fall. VREF is read while the hold is still above 90% of VDD.
let t_edge = t_en + 10u
meas tran vref_edge max v(vref) from=$&t_en to=$&t_edge
let hold_on = 0.9*vdda_level
let hold_half = 0.5*vdda_level
meas tran vref_hold find v(vref) when v(x1.vref_hold)=$&hold_on fall=1
meas tran t_release when v(x1.vref_hold)=$&hold_half fall=1
let vref_edge_mv = 1000*vref_edge
let vref_hold_mv = 1000*vref_hold
let t_release_us = (t_release - t_en)*1e6

echo "t_settle_us = $&t_settle_us"
echo "ready_margin_us = $&ready_margin_us"
echo "overshoot_pct = $&overshoot_pct"
echo "vref_edge_mv = $&vref_edge_mv"
echo "vref_hold_mv = $&vref_hold_mv"
echo "t_release_us = $&t_release_us"
.endc

.end
