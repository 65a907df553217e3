* tiny: two blocks under a top, tiny_load drawn

.subckt tiny VDD VSS EN OUT
xbias VDD VSS EN BIAS tiny_bias
xload VDD VSS BIAS EN OUT tiny_load

* route between blocks
CWEN   EN   VSS 3f
CWBIAS BIAS VSS 3f
CWOUT  OUT  VSS 2.5e-15

.ends tiny

.subckt tiny_bias VDD VSS EN BIAS

* diode pair
XP1 BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 W = 1 L = 2
* junctions
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58 NF=1

* switch and tail
XN1 BIAS EN NT  VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* wire loads
CWBI BIAS VSS 2.5f
CWNT NT   VSS 3f
CWEN EN   VSS 1f

.ends tiny_bias

.subckt tiny_load VDD VSS BIAS EN OUT
XM1 OUT BIAS NS  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2 NS  BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM3 OUT EN   VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends tiny_load
