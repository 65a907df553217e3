* ref_output: threshold-difference output branch, VREF = VGS(MS) - VGS(MF)
*
* MD sets VG from a cascoded mirror leg. MS copies MD and sinks the current of
* MF, whose source is VREF. VREF_HOLD keeps VREF at VSS after SLEEP falls,
* until the loop has settled, so that VREF always rises from below.
*
* The trim adds follower units beside MF and takes sink units from beside MS, one
* of each a code step. Follower units give steps that shrink as the code rises and
* sink units steps that grow, so the sum stays within about 25% of its mean.

.subckt ref_output VDDA VSS SLEEP VREF_HOLD NP VPC NB VREF
+ B0 B1 B2 B3 B0N B1N B2N B3N T1 T2 T3 T4 T5 T6 T7 T1N T2N T3N T4N T5N T6N T7N

* MD leg, two mirror units and a cascode
* The cascode is as short as the loop's, to keep its drain junction to VDDA small on VG.
XPO1 NPO NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPO2 NPO NP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XPOC VG  VPC NPO  VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* MD and the fixed part of MS, four units each
* Short and wide, to keep VG's gate area and so the wake time small. MD is as
* strong as MS with its bank at the mid code, so MF runs at the mirror's current.
XMD1 VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1
XMD2 VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1
XMD3 VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1
XMD4 VG   VG VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1
XMS1 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
XMS2 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
XMS3 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1
XMS4 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1

* fixed part of MF, lvt follower, four units
* With the follower bank at the mid code, MF sets the PTAT term that cancels the
* drift of the threshold difference. Each unit sits in a p-well pocket on VREF
* (deep n-well), so no body effect lowers VREF.
XMF1 NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMF2 NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMF3 NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMF4 NF VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* trim banks, typed out by tools/trim_banks.py
* follower bank: lvt units beside MF, a drain switch each group, on while its line is high
* sink bank: svt units beside MS, a source switch each group, on while the complement is high
* B0, 1 unit in each bank
XSFB0 NF B0 FB0 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFB0_1 FB0 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSSB0 SB0 B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSB0_1 VREF VG SB0 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* B1, 2 units in each bank
XSFB1 NF B1 FB1 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFB1_1 FB1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB1_2 FB1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSSB1 SB1 B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSB1_1 VREF VG SB1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB1_2 VREF VG SB1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* B2, 4 units in each bank
XSFB2 NF B2 FB2 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFB2_1 FB2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB2_2 FB2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB2_3 FB2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB2_4 FB2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSSB2 SB2 B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSB2_1 VREF VG SB2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB2_2 VREF VG SB2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB2_3 VREF VG SB2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB2_4 VREF VG SB2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* B3, 8 units in each bank
XSFB3 NF B3 FB3 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFB3_1 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_2 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_3 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_4 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_5 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_6 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_7 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFB3_8 FB3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSSB3 SB3 B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSB3_1 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_2 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_3 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_4 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_5 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_6 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_7 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XSB3_8 VREF VG SB3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T1, 16 units in each bank
XSFT1 NF T1 FT1 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT1_1 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_2 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_3 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_4 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_5 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_6 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_7 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_8 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_9 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_10 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_11 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_12 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_13 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_14 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_15 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT1_16 FT1 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST1 ST1 T1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST1_1 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_2 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_3 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_4 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_5 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_6 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_7 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_8 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_9 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_10 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_11 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_12 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_13 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_14 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_15 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST1_16 VREF VG ST1 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T2, 16 units in each bank
XSFT2 NF T2 FT2 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT2_1 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_2 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_3 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_4 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_5 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_6 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_7 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_8 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_9 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_10 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_11 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_12 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_13 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_14 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_15 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT2_16 FT2 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST2 ST2 T2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST2_1 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_2 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_3 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_4 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_5 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_6 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_7 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_8 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_9 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_10 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_11 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_12 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_13 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_14 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_15 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST2_16 VREF VG ST2 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T3, 16 units in each bank
XSFT3 NF T3 FT3 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT3_1 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_2 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_3 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_4 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_5 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_6 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_7 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_8 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_9 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_10 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_11 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_12 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_13 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_14 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_15 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT3_16 FT3 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST3 ST3 T3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST3_1 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_2 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_3 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_4 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_5 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_6 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_7 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_8 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_9 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_10 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_11 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_12 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_13 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_14 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_15 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST3_16 VREF VG ST3 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T4, 16 units in each bank
XSFT4 NF T4 FT4 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT4_1 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_2 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_3 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_4 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_5 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_6 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_7 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_8 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_9 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_10 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_11 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_12 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_13 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_14 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_15 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT4_16 FT4 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST4 ST4 T4N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST4_1 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_2 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_3 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_4 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_5 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_6 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_7 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_8 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_9 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_10 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_11 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_12 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_13 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_14 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_15 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST4_16 VREF VG ST4 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T5, 16 units in each bank
XSFT5 NF T5 FT5 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT5_1 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_2 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_3 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_4 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_5 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_6 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_7 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_8 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_9 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_10 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_11 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_12 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_13 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_14 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_15 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT5_16 FT5 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST5 ST5 T5N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST5_1 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_2 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_3 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_4 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_5 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_6 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_7 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_8 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_9 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_10 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_11 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_12 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_13 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_14 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_15 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST5_16 VREF VG ST5 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T6, 16 units in each bank
XSFT6 NF T6 FT6 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT6_1 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_2 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_3 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_4 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_5 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_6 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_7 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_8 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_9 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_10 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_11 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_12 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_13 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_14 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_15 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT6_16 FT6 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST6 ST6 T6N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST6_1 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_2 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_3 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_4 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_5 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_6 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_7 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_8 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_9 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_10 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_11 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_12 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_13 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_14 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_15 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST6_16 VREF VG ST6 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* T7, 16 units in each bank
XSFT7 NF T7 FT7 VREF sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFT7_1 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_2 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_3 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_4 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_5 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_6 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_7 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_8 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_9 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_10 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_11 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_12 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_13 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_14 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_15 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XFT7_16 FT7 VG VREF VREF sky130_fd_pr__nfet_01v8_lvt W=1.2 L=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
XSST7 ST7 T7N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XST7_1 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_2 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_3 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_4 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_5 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_6 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_7 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_8 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_9 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_10 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_11 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_12 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_13 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_14 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_15 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
XST7_16 VREF VG ST7 VSS sky130_fd_pr__nfet_01v8 W=0.45 L=15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1
* end of trim banks

* MF drain cascode, in a VSS pocket of its own
* Its drain junction sits at VDDA, so on a VREF pocket it coupled every supply
* edge into VREF. lvt, so that MF keeps about 0.2 V of VDS under NB at slow_cold.
XMFK VDDA NB NF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* VG clamp, two in series against leakage when hot
XKG1 VG  SLEEP KG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKG2 KG1 SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* VREF decoupling, four MIM capacitors over the banks
* The follower bank's gates couple VG into VREF through some 2 pF of gate to pocket
* capacitance. 10 pF of our own against VSS keeps a supply step's dip of VG off VREF.
XCV1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCV2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCV3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCV4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* VREF clamps, on SLEEP and on VREF_HOLD, two in series each
XKR1 VREF SLEEP     KR1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKR2 KR1  SLEEP     VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKH1 VREF VREF_HOLD KH1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKH2 KH1  VREF_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends ref_output
