* hopnap output impedance of VREF, without its load capacitor
.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* supply and enable
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ven 0 {vdd}
ren ven en 1k

* macro, driven at VREF by a 1 A AC test current
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
itest 0 vref dc 0 ac 1

.include live_op.inc

.control
set num_threads=1
save vref

op
let vref_op = v(vref)
echo "vref_v = $&vref_op"

if vref_op > 0.05
  ac dec 10 1 1meg
  let zmag = mag(v(vref))
  meas ac zout_ohm find zmag at=100
  let zout_kohm = zout_ohm/1000
  echo "zout_kohm = $&zout_kohm"
end
.endc
.end
