* hopnap trim sweep: VREF at every code, at 27 C and 1.55 V

.include ../spice/hopnap.spice
.include process.inc

* supply and EN, at the production test's 1.55 V and 27 C, which the rows set
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven en_src 0 {vdd}
ren en_src en 1k

x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* TRIM through the register's volatile override, from the mid code
.include trim_mid.inc

.include live_op.inc

* A step is 0.6 mV, so the default 0.1% tolerance on VREF would be a fifth of one.
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
save v(vref)

* the sweep is kept in the const plot so that every operating point sees it
setplot const
let top = @vsup[dc]
let sweep = unitvec(128)
let code = 0
let dead = 0

while code < 128
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
  let vb0 = top*b0
  let vb1 = top*b1
  let vb2 = top*b2
  let vb3 = top*b3
  let vb4 = top*b4
  let vb5 = top*b5
  let vb6 = top*b6
  alter vtrim0 dc = $&vb0
  alter vtrim1 dc = $&vb1
  alter vtrim2 dc = $&vb2
  alter vtrim3 dc = $&vb3
  alter vtrim4 dc = $&vb4
  alter vtrim5 dc = $&vb5
  alter vtrim6 dc = $&vb6
  op
  let measured = v(vref)
  if measured < 0.05
    let dead = 1
  end
  let sweep[code] = measured
  echo "sweep code $&code vref $&measured"
  let code = code + 1
end

* steps against the nominal, (VREF(127) - VREF(0)) / 127
setplot const
let nominal = (sweep[127] - sweep[0])/127
let largest = sweep[1] - sweep[0]
let smallest = largest
let code = 2
while code < 128
  let step = sweep[code] - sweep[code - 1]
  if step > largest
    let largest = step
  end
  if step < smallest
    let smallest = step
  end
  let code = code + 1
end
if dead = 0
  let trim_step_max_ratio = largest/nominal
  let trim_step_min_ratio = smallest/nominal
  let trim_step_nominal_mv = 1000*nominal
  let trim_step_nominal_pct = 100*nominal/sweep[64]
  let trim_range_low_pct = 100*(sweep[0]/sweep[64] - 1)
  let trim_range_high_pct = 100*(sweep[127]/sweep[64] - 1)
  let trim_mid_mv = 1000*sweep[64]
  echo "trim_mid_mv = $&trim_mid_mv"
  echo "trim_step_nominal_mv = $&trim_step_nominal_mv"
  echo "trim_step_nominal_pct = $&trim_step_nominal_pct"
  echo "trim_step_max_ratio = $&trim_step_max_ratio"
  echo "trim_step_min_ratio = $&trim_step_min_ratio"
  echo "trim_range_low_pct = $&trim_range_low_pct"
  echo "trim_range_high_pct = $&trim_range_high_pct"
end
.endc

.end
