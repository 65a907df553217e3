* ref_current: self-biased subthreshold current reference, I0 about 15 nA
*
* NG is the common gate of the K pair, NB the gate of MR and MB, NP the pfet
* mirror gate and VPC the pfet cascode gate. SLEEP and HOLD_N come from ref_power.

.subckt ref_current VDDA VSS SLEEP HOLD_N NP VPC NG NB

* K pair, K = 8 in repeated units
* W/L = 0.5 keeps M1 and M2 in weak inversion at I0
XM1  NG  NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2A ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2B ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2C ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2D ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2E ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2F ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2G ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2H ND2 NG NR  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* MR, triode resistor in M2's source, 3 units of 20 um
* L = 60 against MB sets I0 to 15 nA at typical, 12.5 nA at slow_cold
XMR1 NR  NB NR1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMR2 NR1 NB NR2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMR3 NR2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* MB, diode in moderate inversion that biases MR, 6 units of 20 um
* W/L = 1/200 holds NB near 0.72 V at I0, well above threshold
XMB1 NB  NB NB1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XMB2 NB1 NB NB2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XMB3 NB2 NB NB3 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XMB4 NB3 NB NB4 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XMB5 NB4 NB NB5 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XMB6 NB5 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1

* M2 drain cascode
* svt, so that M2 and the cascode share the 0.5 V under the pfet diode at slow_cold
XMC2 NP NB ND2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* pfet mirror, units of W/L = 10 at I0/2 each
* L = 1 for DIBL, two units per I0 leg so that every leg matches
XPD1 NP  NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPD2 NP  NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPB1 NPB NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPB2 NPB NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPC1 NPC NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPC2 NPC NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* low-voltage cascodes of the M1 and MB legs
* W/L = 40 leaves the mirror units 0.2 V of VSD at slow_cold. They are short
* rather than wide, because each drain junction to the VDDA n-well couples
* supply edges into NG or NB.
XPBC NG  VPC NPB VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPCC NB  VPC NPC VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* cascode gate bias, weak pfet diode over a half-size copy of M1
* W/L = 1/19 sets VPC 0.92 V under VDDA at slow_cold
XPW VPC VPC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNS VPC NG  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* sleep clamps
* nfet gates to VSS on SLEEP, pfet gates to VDDA while HOLD_N is low
XKG NG  SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB NB  SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKP NP  HOLD_N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKC VPC HOLD_N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends ref_current
