* tiny_bias: diode-connected pfet pair over an lvt switch, drives BIAS

.subckt tiny_bias VDD VSS EN BIAS

* diode pair
XP1 BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 W = 1 L = 2
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58 NF=1

* switch and tail
XN1 BIAS EN NT  VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC1 NT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* wire loads
CWBI BIAS VSS 4.5f
CWNT NT   VSS 3.5f
CWEN EN   VSS 1f

.ends tiny_bias
