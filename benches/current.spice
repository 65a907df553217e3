* hopnap supply current, awake and asleep
.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 10

* enable, high from 20 us to 1 ms
ven ven 0 pulse(0 {vdd} 20u 10n 10n {1m - 20u - 10n} 10)
ren ven en 1k

* macro and load
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Gear, because trapezoidal integration leaves the supply current through the
* 10 Ohm feed ringing at some 300 nA peak to peak after each edge.
.option method=gear

.control
set num_threads=1
save vsup#branch vref
tran 100n 1.3m

meas tran idd_awake avg vsup#branch from=0.9m to=1m
meas tran idd_sleep avg vsup#branch from=1.2m to=1.3m
meas tran vref_awake avg v(vref) from=0.9m to=1m

let idd_awake_na = -1e9 * idd_awake
let idd_sleep_na = -1e9 * idd_sleep
echo "idd_awake_na = $&idd_awake_na"
echo "idd_sleep_na = $&idd_sleep_na"
echo "vref_v = $&vref_awake"
.endc
.end
