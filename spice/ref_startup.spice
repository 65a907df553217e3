* ref_startup: loop kick, its sensing leg, and the delayed release of VREF
*
* SN is low while no loop current flows, so the kick pfets inject into NG and NB.
* A mirror leg lifts SN to VDDA once I0 flows, and two inverters turn the kick
* off. A second leg charges SD, whose inverter then drops VREF_HOLD.

.subckt ref_startup VDDA VSS HOLD NP NG NB VREF_HOLD

* sensing leg, one mirror unit at I0/2
XPS  SN NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* static pull-down on SN, an off nfet
* W/L = 4 leaks 0.02 to 5 pA over the corners, far more than the sensing
* leg's own off-leakage and a thousand times less than it carries at I0
XPDN SN VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* SN capacitor and kick drivers
* The kick pfets' gates couple to VDDA, so they hang on KP, which an inverter
* holds at a rail, and not on SN. With about 50 fF to VSS, SN then stays low
* on a slow VDDA ramp until the sensing leg lifts it.
XCS  VSS SN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XI1P KN SN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XI1N KN SN VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XI2P KP KN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XI2N KP KN VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* kick into the K pair's gate, two long units in series
* 50 nA at slow_cold to 0.3 uA at fast_hot, which the loop outgrows in a few us
XSUG1 KG KP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSUG2 NG KP KG   VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* kick into MB's gate, without which MR stays off and M2 carries only leakage
XSUB1 KB KP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSUB2 NB KP KB   VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* release delay, a half-width mirror unit at I0/4 into an nfet MOS capacitor
* The capacitor goes to VSS, so SD does not ride up with a slow VDDA ramp and
* release VREF before the loop runs. At wake SD crosses the inverter's
* threshold 20 to 23 us after SN.
XPL  SD NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XCD  VSS SD VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* VREF_HOLD inverter
* L = 4 limits the crowbar current while SD rises slowly through the threshold
XIP VREF_HOLD SD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XIN VREF_HOLD SD VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* clamps, SN low so that the kick is on at wake, SD low to restart the delay
* They hold until HOLD falls, so that VDDA's edge can't couple SN up.
XKS SN HOLD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKD SD HOLD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* wire loads
CWSN SN VSS 5f
CWKN KN VSS 4f
CWKP KP VSS 5f
CWKG KG VSS 3f
CWKB KB VSS 3f
CWSD SD VSS 4.5f
CWVH VREF_HOLD VSS 1f
CWNG NG VSS 0.5f
CWNB NB VSS 0.5f
CWNP NP VSS 1f
CWHD HOLD VSS 1f
CWVA VDDA VSS 8f

.ends ref_startup
