* hopnap supply steps: VDD from 1.8 to 1.3 V and back while READY is high

.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* The steps span the whole supply range at every corner, so the corner's own
* vdd is not used here. EN follows VDD, as a driver in the VDD domain would.
.param vhigh=1.8
.param vlow=1.3
.param vccd=1.8
.param tclk={1/32768}

* timing
.param t_down=600u
.param t_edge=10u
.param t_low=200u
.param t_up={t_down + t_edge + t_low}
.param t_stop={t_up + t_edge + 200u}
.csparam t_down={t_down}
.csparam t_stop={t_stop}
.csparam vccd={vccd}

* supply and load
vsup vsup 0 pwl(0 {vhigh} {t_down} {vhigh} {t_down + t_edge} {vlow} {t_up} {vlow} {t_up + t_edge} {vhigh})
rsup vsup vdd 10
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pin drivers
ven en_src 0 pwl(0 0 20u 0 20.01u {vhigh} {t_down} {vhigh} {t_down + t_edge} {vlow} {t_up} {vlow} {t_up + t_edge} {vhigh})
vclk clk_src 0 pulse(0 {vccd} 5u 10n 10n {tclk/2-10n} {tclk})
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
ren en_src en 1k
rclk clk_src clk32k 1k
rrst rst_src rst_n 1k

* ready timer
.include ready_timer.inc

.control
set num_threads=1
save v(vref) v(ready)
tran 0.2u $&t_stop 0 0.5u
wrdata supply.txt v(vref) v(ready)

* settled VREF over the 40 us before the first step
let t_before = t_down - 40u
meas tran vref_v avg v(vref) from=$&t_before to=$&t_down

* largest excursion from then to the end
meas tran vref_high max v(vref) from=$&t_down to=$&t_stop
meas tran vref_low min v(vref) from=$&t_down to=$&t_stop
let above = vref_high - vref_v
let below = vref_v - vref_low
let excursion = (above + below + abs(above - below))/2
let supply_excursion_pct = 100*excursion/vref_v

* READY over the same span, 1 if it never fell below half of VCCD
meas tran ready_low min v(ready) from=$&t_down to=$&t_stop
let supply_ready_held = ready_low gt 0.5*vccd

echo "supply_excursion_pct = $&supply_excursion_pct"
echo "supply_ready_held = $&supply_ready_held"
.endc

.end
