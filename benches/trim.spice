* hopnap one-time trim: the production procedure on one die, at 27 C and 1.55 V

.include ../spice/hopnap.spice
.include process.inc

* skew case of the die, in mV: svt up and lvt down by the same amount
.param skew=0
.param dsvt={skew}
.param dlvt={-skew}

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

* state of the search, kept in the const plot so that every operating point sees it
setplot const
let target = 0.14092
let step = 0.000606
let top = @vsup[dc]
let code = 64
let phase = 0
let best_code = 64
let best_error = 1
let direction = 0
let dead = 0
let searched = 0
let mid_error_pct = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let b6 = 0
let vb0 = 0
let vb1 = 0
let vb2 = 0
let vb3 = 0
let vb4 = 0
let vb5 = 0
let vb6 = 0

* datasheet target and nominal step above, in V
* search: phase 0 measures the mid code, 1 the computed code, 2 steps by one,
* and 4 reads back the code found, as burnt
while phase < 5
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
  if phase < 4
    let searched = searched + 1
  end
  if measured < 0.05
    let dead = 1
    let phase = 5
  end
  let error = measured - target
  if phase = 4
    let trimmed = measured
    let phase = 5
  end
  if phase = 2
    if abs(error) < abs(best_error)
      let best_code = code
      let best_error = error
      let code = code + direction
      if code < 0
        let phase = 3
      end
      if code > 127
        let phase = 3
      end
    else
      let phase = 3
    end
  end
  if phase = 1
    let best_code = code
    let best_error = error
    let direction = 1
    if error > 0
      let direction = -1
    end
    let code = code + direction
    let phase = 2
    if code < 0
      let phase = 3
    end
    if code > 127
      let phase = 3
    end
  end
  if phase = 0
    let mid_error_pct = 100*error/target
    let code = 64 - floor(error/step + 0.5)
    if code < 0
      let code = 0
    end
    if code > 127
      let code = 127
    end
    let phase = 1
  end
  if phase = 3
    let code = best_code
    let phase = 4
  end
end

* the code found, burnt and read back
let trim_error_27 = trimmed - target

* out of codes: the search stopped at an end code that still lies more than half
* a step from the target, on the far side
let out_of_codes = 0
if best_code = 0
  if trim_error_27 > step/2
    let out_of_codes = 1
  end
end
if best_code = 127
  if trim_error_27 < -step/2
    let out_of_codes = 1
  end
end

if dead = 0
  if trimmed > 0.05
    let trim_code = best_code
    let trim_error_27_pct = 100*abs(trim_error_27)/target
    echo "trim_mid_error_pct = $&mid_error_pct"
    echo "trim_code = $&trim_code"
    echo "trim_searched = $&searched"
    let trim_error_27c_signed_pct = 100*trim_error_27/target
    echo "trim_error_27_pct = $&trim_error_27_pct"
    echo "trim_error_27c_signed_pct = $&trim_error_27c_signed_pct"
    echo "trim_out_of_codes = $&out_of_codes"
  end
end

* trimmed die over 0 to 70 C
dc temp 0 70 5
meas dc trim_max max v(vref)
meas dc trim_min min v(vref)
meas dc trim_mean avg v(vref)
meas dc trim_cold find v(vref) at=0
meas dc trim_hot find v(vref) at=70
let trim_error_pct = 100*abs(trim_max - target)/target
if abs(trim_min - target) > abs(trim_max - target)
  let trim_error_pct = 100*abs(trim_min - target)/target
end
let trim_tc_ppm = 1e6*(trim_max - trim_min)/(trim_mean*70)
let trim_error_0c_pct = 100*(trim_cold - target)/target
let trim_error_70c_pct = 100*(trim_hot - target)/target
if trim_min > 0.05
  echo "trim_error_0c_pct = $&trim_error_0c_pct"
  echo "trim_error_70c_pct = $&trim_error_70c_pct"
  echo "trim_error_pct = $&trim_error_pct"
  echo "trim_tc_ppm = $&trim_tc_ppm"
end
.endc

.end
