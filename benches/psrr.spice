* hopnap supply rejection at 100 Hz, 1 kHz and 10 kHz
.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* supply, with the AC stimulus
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 10

* enable
ven ven 0 {vdd}
ren ven en 1k

* macro and load
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.include live_op.inc

.control
set num_threads=1
save vsup vref

op
let vref_op = v(vref)
echo "vref_v = $&vref_op"

if vref_op > 0.05
  ac dec 10 1 1meg
  let psrr = -db(v(vref) / v(vsup))
  wrdata psrr.txt psrr
  meas ac psrr_db find psrr at=100
  meas ac psrr_1khz_db find psrr at=1e3
  meas ac psrr_10khz_db find psrr at=1e4
end
.endc
.end
