* hopnap line: VREF over a 1.3 to 1.8 V supply, and saturation margins at 1.3 V

.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

vsup vsup 0 {vdd}
rsup vsup vdd 10
ren vsup en 1k
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* thermal voltage at the run's temperature
bvt vt 0 v = 8.617333e-5*(temper + 273.15)

.include live_op.inc

.control
set num_threads=1
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"

dc vsup 1.3 1.8 0.025
wrdata line_vref.txt v(vref)
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_mean avg v(vref)
let ls_pct_per_v = 100*(vref_max - vref_min)/(vref_mean*0.5)
if vref_min > 0.05
  echo "ls_pct_per_v = $&ls_pct_per_v"
end

* saturation margins at 1.3 V, VDS minus 4 Vt, in mV
* min(a, b) is written as (a + b - abs(a - b))/2
let vt4 = 4*v(vt)[0]
let vdda = v(x1.vdda)[0]
let npb = v(x1.xcurrent.npb)[0]
let npc = v(x1.xcurrent.npc)[0]
let npo = v(x1.xoutput.npo)[0]
let nd2 = v(x1.xcurrent.nd2)[0]
let nr = v(x1.xcurrent.nr)[0]
let nf = v(x1.xoutput.nf)[0]
let vref13 = v(vref)[0]

* mirror units of the M1, MB and MD legs
let m1 = vdda - npb
let m2 = vdda - npc
let m3 = vdda - npo
let m12 = (m1 + m2 - abs(m1 - m2))/2
let mirror = (m12 + m3 - abs(m12 - m3))/2
let sat_mirror_mv = 1000*(mirror - vt4)
if vref_min > 0.05
  echo "sat_mirror_mv = $&sat_mirror_mv"
end

* pfet cascodes, M2's cascode and MF's cascode
let c1 = npb - v(x1.ng)[0]
let c2 = npc - v(x1.nb)[0]
let c3 = npo - v(x1.xoutput.vg)[0]
let c4 = v(x1.np)[0] - nd2
let c5 = vdda - nf
let c12 = (c1 + c2 - abs(c1 - c2))/2
let c34 = (c3 + c4 - abs(c3 - c4))/2
let c14 = (c12 + c34 - abs(c12 - c34))/2
let cascode = (c14 + c5 - abs(c14 - c5))/2
let sat_cascode_mv = 1000*(cascode - vt4)
if vref_min > 0.05
  echo "sat_cascode_mv = $&sat_cascode_mv"
end

* M2, MS, MF and the cascode bias sink
let s1 = nd2 - nr
let s2 = vref13
let s3 = nf - vref13
let s4 = v(x1.vpc)[0]
let s12 = (s1 + s2 - abs(s1 - s2))/2
let s34 = (s3 + s4 - abs(s3 - s4))/2
let sink = (s12 + s34 - abs(s12 - s34))/2
let sat_sink_mv = 1000*(sink - vt4)
if vref_min > 0.05
  echo "sat_sink_mv = $&sat_sink_mv"
end
.endc

.end
