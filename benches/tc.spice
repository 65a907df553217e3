* hopnap tc: VREF over 0 to 70 C, box method

.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

vsup vsup 0 {vdd}
rsup vsup vdd 10
ven en_src 0 {vdd}
ren en_src en 1k
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* one unit of each flavour of the threshold pair, at VGS = 0.45 V, VDS = 0.1 V
* They show the die-to-die shifts reaching the models: bench devices are never
* extracted, so their inner names hold.
vgate gate 0 0.45
vdrain drain 0 0.1
xvsvt drain gate 0 0 sky130_fd_pr__nfet_01v8 W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
xvlvt drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1

.include live_op.inc

.control
set num_threads=1
save v(vref)
op
let vref_v = v(vref)
let vth_svt_mv = 1000*@m.xvsvt.msky130_fd_pr__nfet_01v8[vth]
let vth_lvt_mv = 1000*@m.xvlvt.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vref_v = $&vref_v"
echo "vth_svt_mv = $&vth_svt_mv"
echo "vth_lvt_mv = $&vth_lvt_mv"

dc temp 0 70 2.5
wrdata tc_vref.txt v(vref)
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_mean avg v(vref)
let tc_ppm = 1e6*(vref_max - vref_min)/(vref_mean*70)
if vref_min > 0.05
  echo "tc_ppm = $&tc_ppm"
end
.endc

.end
