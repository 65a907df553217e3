* hopnap VREF under device mismatch, one sample a run
.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 10

* enable at 20 us
ven ven 0 pwl(0 0 20u 0 20.01u {vdd})
ren ven en 1k

* macro and load
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save vref
tran 100n 300u
meas tran vref_v avg v(vref) from=250u to=300u
.endc
.end
