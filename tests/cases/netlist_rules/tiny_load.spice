* tiny_load: cascoded sink on BIAS with a pfet pull-up on EN

.subckt tiny_load VDD VSS BIAS EN OUT

XM1 OUT BIAS NS  VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2 NS  BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM3 OUT EN   VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* wire loads
CWBI BIAS VSS 1f
CWNS NS   VSS 3f
CWEN EN   VSS 0.5f
CWOU OUT  VSS 3f

.ends tiny_load
