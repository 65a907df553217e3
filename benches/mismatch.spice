* hopnap VREF under device mismatch, one sample a run
.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ven 0 {vdd}
ren ven en 1k

* macro and load
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* settled VREF as an operating point of the running loop
.include live_op.inc

.control
set num_threads=1
save vref
op
let vref_op = v(vref)
if vref_op > 0.05
  echo "vref_v = $&vref_op"
end
.endc
.end
