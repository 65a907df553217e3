* ref_output: threshold-difference output branch, VREF = VGS(MS) - VGS(MF)
*
* MD sets VG from a cascoded mirror leg. MS copies MD and sinks the current of
* MF, whose source is VREF. VREF_HOLD keeps VREF at VSS after SLEEP falls,
* until the loop has settled, so that VREF always rises from below.

.subckt ref_output VDDA VSS SLEEP VREF_HOLD NP VPC NB VREF

* MD leg, two mirror units and a cascode
XPO1 NPO NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPO2 NPO NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPOC VG  VPC NPO  VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* MD and MS, 28 um2 each for matching
* W = 2.8 puts the TC null near 27 C, with MF 2.86 times MS in W/L
XMD VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=10 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
XMS VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=10 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1

* MF, lvt follower, four units of 20 um2
* the size ratio to MS sets the PTAT term that cancels the threshold difference's drift
XMFA NF VG VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMFB NF VG VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMFC NF VG VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMFD NF VG VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* MF drain cascode
* lvt, so that MF keeps about 0.25 V of VDS under NB at slow_cold
XMFK VDDA NB NF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* VG clamp, two in series against leakage when hot
XKG1 VG  SLEEP KG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKG2 KG1 SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* VREF clamps, on SLEEP and on VREF_HOLD, two in series each
XKR1 VREF SLEEP     KR1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKR2 KR1  SLEEP     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKH1 VREF VREF_HOLD KH1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKH2 KH1  VREF_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* wire loads
CWNPO NPO VSS 3.5f
CWVG  VG  VSS 6.5f
CWNF  NF  VSS 4.5f
CWKG1 KG1 VSS 3f
CWKR1 KR1 VSS 3f
CWKH1 KH1 VSS 3f
CWVR  VREF VSS 5.5f
CWNP  NP  VSS 1f
CWVPC VPC VSS 0.5f
CWNB  NB  VSS 0.5f
CWSL  SLEEP VSS 2f
CWVH  VREF_HOLD VSS 1f
CWVA  VDDA  VSS 3f

.ends ref_output
