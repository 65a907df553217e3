* ref_output alone: VREF with its mirror and cascode gates biased from I0 by the bench

.include process.inc
.include trim_mid.inc
.include ../spice/ref_trim.spice

* supply and controls
vdda vdda 0 {vdd}
vsleep sleep 0 0
vhold vref_hold 0 0

* trim lines at the mid code, from the macro's own decoder
xtrim vdda 0 sleep trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ b0 b1 b2 b3 b0n b1n b2n b3n t1 t2 t3 t4 t5 t6 t7 t1n t2n t3n t4n t5n t6n t7n ref_trim

x1 vdda 0 sleep vref_hold np vpc nb vref
+ b0 b1 b2 b3 b0n b1n b2n b3n t1 t2 t3 t4 t5 t6 t7 t1n t2n t3n t4n t5n t6n t7n ref_output
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias, copies of ref_current's diodes at I0 = 15 nA
* NP from two mirror units, VPC from the weak pfet diode at I0/2, NB from MB's stack
xpd1 np np vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xpd2 np np vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
inp np 0 15n
xpw vpc vpc vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
ipc vpc 0 7.5n
xmb1 nb  nb nb1 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xmb2 nb1 nb nb2 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xmb3 nb2 nb nb3 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xmb4 nb3 nb nb4 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xmb5 nb4 nb nb5 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xmb6 nb5 nb 0   0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
inb vdda nb 15n

.control
set num_threads=1
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc

.end
