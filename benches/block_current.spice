* ref_current alone: I0 read through a bench copy of one mirror leg

.include process.inc

* supply and controls
vdda vdda 0 {vdd}
vsleep sleep 0 0
vholdn hold_n 0 {vdd}

x1 vdda 0 sleep hold_n np vpc ng nb ref_current

* start pulse into NG and NB, 200 nA for 10 us
* The block has no start-up of its own, so without it the loop stays at zero.
* The run starts from zero with uic, as at power-up.
ikg 0 ng pwl(0 0 1u 200n 10u 200n 11u 0)
ikb 0 nb pwl(0 0 1u 200n 10u 200n 11u 0)

* bench mirror leg, two units as in every I0 leg, into a 0 V sense source at VDDA/2
xpa leg np vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xpb leg np vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
vleg leg half 0
vhalf half 0 {vdd/2}

.control
set num_threads=1
save i(vleg) v(ng) v(nb)
tran 100n 300u uic
meas tran i_leg avg i(vleg) from=250u to=300u
let i0_na = 1e9*i_leg
echo "i0_na = $&i0_na"
.endc

.end
