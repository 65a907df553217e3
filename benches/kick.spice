* hopnap start-up kick: its off current into the running loop, and the VREF error it makes

.include ../spice/hopnap.spice
.include process.inc
.include trim_mid.inc

* supply, enable and load
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven en_src 0 {vdd}
ren en_src en 1k
x1 vdd 0 en vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* live operating point, started with the start-up's sense node low
.nodeset v(x1.xstartup.sn)=0 v(x1.xstartup.sd)={vdd} v(x1.vref_hold)=0
.option itl1=500 itl2=500

* The kick leaks some 0.1 pA when hot, so gmin comes down from 1e-12 to 1e-15
* S, or the 1 pA that it passes across each junction would be read as leakage.
.option gmin=1e-15

* second ref_startup, its ports held at the macro's voltages
* Extracted and drawn devices are renumbered, so the kick's current is read at
* the ports of a copy and never through a device. With HOLD low and NP at the
* running level, the copy's own sensing leg lifts SN and turns its kick off.
ekvdda kvdda 0 x1.vdda 0 1
eknp knp 0 x1.np 0 1
ekng kng_hold 0 x1.ng 0 1
eknb knb_hold 0 x1.nb 0 1
vkng kng kng_hold 0
vknb knb knb_hold 0
vkhold khold 0 0
x2 kvdda 0 khold knp kng knb kvref_hold ref_startup

* I0, through a bench copy of two mirror units into a 0 V source at VDDA/2
xpa leg knp kvdda kvdda sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xpb leg knp kvdda kvdda sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
vleg leg half 0
ehalf half 0 x1.vdda 0 0.5

* second macro, with the copy's port currents taken back out of its NG and NB
* Both macros are solved in one operating point, and the difference of their
* VREFs is the error that the kick makes.
x3 vdd 0 en vref3 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hopnap
xcl3 vref3 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
fkng x3.ng 0 vkng 1
fknb x3.nb 0 vknb 1
.nodeset v(x3.xstartup.sn)=0 v(x3.xstartup.sd)={vdd} v(x3.vref_hold)=0

.control
set num_threads=1
op

* Both macros must run at the same loop current, with VREF released. A dead
* or starting loop holds VREF_HOLD high, and a sink can also pull x3 into a
* second, low-current state, which moves its mirror's VSG. Either way no
* figure is printed, so the row fails.
let vsg1 = v(x1.vdda) - v(x1.np)
let vsg3 = v(x3.vdda) - v(x3.np)
let released = (v(x1.vref_hold) lt 0.5*v(x1.vdda)) * (v(x3.vref_hold) lt 0.5*v(x3.vdda)) * (v(kvref_hold) lt 0.5*v(kvdda))
let live = released * (abs(vsg1 - vsg3) lt 1e-3)
let vref_v = v(vref)
echo "vref_v = $&vref_v"
if live
  let i0_na = 1e9*i(vleg)
  let kick_ng_pa = 1e12*i(vkng)
  let kick_nb_pa = 1e12*i(vknb)
  let kick_leak_pct = 100*(abs(i(vkng)) + abs(i(vknb)))/i(vleg)
  let kick_vref_error_mv = 1000*(v(vref) - v(vref3))
  echo "i0_na = $&i0_na"
  echo "kick_ng_pa = $&kick_ng_pa"
  echo "kick_nb_pa = $&kick_nb_pa"
  echo "kick_leak_pct = $&kick_leak_pct"
  echo "kick_vref_error_mv = $&kick_vref_error_mv"
else
  echo "kick: the operating point is not the running one"
end
.endc

.end
