* ref_power: EN inverter, VDDA header and the pfet gate hold
*
* SLEEP is high while EN is low. HOLD_N follows EN 0.1 to 0.6 us late, so the
* pfet gate clamps in ref_current keep every mirror leg off while VDDA rises.
* HOLD is its complement and holds the start-up sense node low over that time.

.subckt ref_power VDD VSS EN VDDA SLEEP HOLD_N HOLD

* EN inverter
* L = 0.5 for leakage, since this and the header are all that VDD feeds asleep
XIP SLEEP EN VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
XIN SLEEP EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* header, about 7 kOhm on at slow_cold, 0.5 mV at the awake current
XH VDDA SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* VDDA clamp
XKA VDDA SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* HOLD_N, a slow inverter of SLEEP
* the weak pull-up into about 0.15 pF delays its rise by 0.6 us at slow_cold
XHP HOLD_N SLEEP  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XHN HOLD_N SLEEP  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCH VSS    HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* HOLD inverter
XGP HOLD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGN HOLD HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* wire loads
CWSL  SLEEP  VSS 3f
CWHN  HOLD_N VSS 2.5f
CWHD  HOLD   VSS 1f
CWVA  VDDA   VSS 1f
CWEN  EN     VSS 1f

.ends ref_power
