* hopnap tc: VREF over 0 to 70 C, box method

.include ../spice/hopnap.spice
.include process.inc

vsup vsup 0 {vdd}
rsup vsup vdd 10
ven en_src 0 {vdd}
ren en_src en 1k
x1 vdd 0 en vref hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* live operating point
* The loop also has a dead state, and a failed operating point would leave
* the sweep wherever it stopped, so the sense node starts low.
.nodeset v(x1.xstartup.sn)=0 v(x1.xstartup.sd)={vdd} v(x1.vref_hold)=0
.option itl1=500 itl2=500

.control
set num_threads=1
save v(vref)
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"

dc temp 0 70 2.5
wrdata tc_vref.txt v(vref)
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_mean avg v(vref)
let tc_ppm = 1e6*(vref_max - vref_min)/(vref_mean*70)
echo "tc_ppm = $&tc_ppm"
.endc

.end
