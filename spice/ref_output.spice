* ref_output: threshold-difference output branch, VREF = VGS(MS) - VGS(MF)
*
* MD sets VG from a cascoded mirror leg. MS copies MD and sinks the current of
* MF, whose source is VREF. VREF_HOLD keeps VREF at VSS after SLEEP falls,
* until the loop has settled, so that VREF always rises from below.

.subckt ref_output VDDA VSS SLEEP VREF_HOLD NP VPC NB VREF

* MD leg, two mirror units and a cascode
* The cascode is as short as the loop's, to keep its drain junction to VDDA small on VG.
XPO1 NPO NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPO2 NPO NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPOC VG  VPC NPO  VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* MD and MS, two units each, 28 um2 in all for matching
XMD1 VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XMD2 VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XMS1 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XMS2 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1

* MF, lvt follower, four units of the threshold pair's size
* MF is twice MS in W/L, which sets the PTAT term that cancels the drift of the
* threshold difference. Each unit sits in a p-well pocket on VREF (deep n-well),
* so no body effect lowers VREF and MS keeps 4 Vt of VDS at 70 C.
XMFA NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XMFB NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XMFC NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1
XMFD NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.4 L=10 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1

* MF drain cascode, in a VSS pocket of its own
* Its drain junction sits at VDDA, so on a VREF pocket it coupled every supply
* edge into VREF. lvt, so that MF keeps about 0.2 V of VDS under NB at slow_cold.
XMFK VDDA NB NF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* VG clamp, two in series against leakage when hot
XKG1 VG  SLEEP KG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKG2 KG1 SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* VREF clamps, on SLEEP and on VREF_HOLD, two in series each
XKR1 VREF SLEEP     KR1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKR2 KR1  SLEEP     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKH1 VREF VREF_HOLD KH1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKH2 KH1  VREF_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends ref_output
