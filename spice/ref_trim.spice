* ref_trim: TRIM register decode for the trim banks of ref_output
*
* TRIM[3:0] are buffered as they are, and TRIM[6:4] become the thermometer lines
* T1 to T7 (Tk is high while TRIM[6:4] >= k). Every line has its complement, for the
* sink bank, which is on where the follower bank is off. Static CMOS on VDDA.
* Asleep, SLEEP clamps every line to VSS, so no switch of either bank conducts.

.subckt ref_trim VDDA VSS SLEEP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ B0 B1 B2 B3 B0N B1N B2N B3N T1 T2 T3 T4 T5 T6 T7 T1N T2N T3N T4N T5N T6N T7N

* binary bits, two inverters each
* L = 0.5 throughout to keep the awake leakage well below a picoampere a gate
XB0NP B0N TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB0NN B0N TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB0P  B0  B0N   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB0N  B0  B0N   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB1NP B1N TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB1NN B1N TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB1P  B1  B1N   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB1N  B1  B1N   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB2NP B2N TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB2NN B2N TRIM2 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB2P  B2  B2N   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB2N  B2  B2N   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB3NP B3N TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB3NN B3N TRIM3 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB3P  B3  B3N   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XB3N  B3  B3N   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T1N = NOR3(TRIM4, TRIM5, TRIM6)
XT1P1 T1P1 TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT1P2 T1P2 TRIM5 T1P1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT1P3 T1N  TRIM4 T1P2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT1N1 T1N  TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT1N2 T1N  TRIM5 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT1N3 T1N  TRIM6 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T2N = NOR2(TRIM5, TRIM6)
XT2P1 T2P1 TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT2P2 T2N  TRIM5 T2P1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT2N1 T2N  TRIM5 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT2N2 T2N  TRIM6 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T3N = NOT(TRIM6 + TRIM5 TRIM4)
XT3P1 T3P1 TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3P2 T3N  TRIM5 T3P1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3P3 T3N  TRIM4 T3P1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3N1 T3N  TRIM6 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3N2 T3N  TRIM5 T3N3 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3N3 T3N3 TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T4N = NOT TRIM6
XT4P  T4N  TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT4N  T4N  TRIM6 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T5N = NOT(TRIM6 (TRIM5 + TRIM4))
XT5P1 T5N  TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5P2 T5P2 TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5P3 T5N  TRIM4 T5P2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5N1 T5N  TRIM6 T5N1 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5N2 T5N1 TRIM5 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5N3 T5N1 TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T6N = NAND2(TRIM6, TRIM5)
XT6P1 T6N  TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT6P2 T6N  TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT6N1 T6N  TRIM6 T6N1 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT6N2 T6N1 TRIM5 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* T7N = NAND3(TRIM6, TRIM5, TRIM4)
XT7P1 T7N  TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7P2 T7N  TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7P3 T7N  TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7N1 T7N  TRIM6 T7N1 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7N2 T7N1 TRIM5 T7N2 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7N3 T7N2 TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* thermometer lines
XT1OP T1 T1N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT1ON T1 T1N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT2OP T2 T2N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT2ON T2 T2N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3OP T3 T3N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT3ON T3 T3N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT4OP T4 T4N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT4ON T4 T4N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5OP T5 T5N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT5ON T5 T5N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT6OP T6 T6N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT6ON T6 T6N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7OP T7 T7N VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XT7ON T7 T7N VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* line clamps, on while asleep
XKB0   B0   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB1   B1   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB2   B2   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB3   B3   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB0N  B0N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB1N  B1N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB2N  B2N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKB3N  B3N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT1   T1   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT2   T2   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT3   T3   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT4   T4   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT5   T5   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT6   T6   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT7   T7   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT1N  T1N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT2N  T2N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT3N  T3N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT4N  T4N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT5N  T5N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT6N  T6N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XKT7N  T7N  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* wire loads
CWB0N    B0N   VSS 2.5f
CWTRIM0  TRIM0 VSS 1f
CWVDDA   VDDA  VSS 29f
CWB0     B0    VSS 1.5f
CWB1N    B1N   VSS 2.5f
CWTRIM1  TRIM1 VSS 1f
CWB1     B1    VSS 1.5f
CWB2N    B2N   VSS 2.5f
CWTRIM2  TRIM2 VSS 1f
CWB2     B2    VSS 1.5f
CWB3N    B3N   VSS 2.5f
CWTRIM3  TRIM3 VSS 1f
CWB3     B3    VSS 1.5f
CWT1P1   T1P1  VSS 3f
CWTRIM6  TRIM6 VSS 7f
CWT1P2   T1P2  VSS 3f
CWTRIM5  TRIM5 VSS 6f
CWT1N    T1N   VSS 3.5f
CWTRIM4  TRIM4 VSS 4f
CWT2P1   T2P1  VSS 3f
CWT2N    T2N   VSS 3f
CWT3P1   T3P1  VSS 3.5f
CWT3N    T3N   VSS 3.5f
CWT3N3   T3N3  VSS 3f
CWT4N    T4N   VSS 2.5f
CWT5N    T5N   VSS 3f
CWT5P2   T5P2  VSS 3f
CWT5N1   T5N1  VSS 3.5f
CWT6N    T6N   VSS 3f
CWT6N1   T6N1  VSS 3f
CWT7N    T7N   VSS 3.5f
CWT7N1   T7N1  VSS 3f
CWT7N2   T7N2  VSS 3f
CWT1     T1    VSS 1.5f
CWT2     T2    VSS 1.5f
CWT3     T3    VSS 1.5f
CWT4     T4    VSS 1.5f
CWT5     T5    VSS 1.5f
CWT6     T6    VSS 1.5f
CWT7     T7    VSS 1.5f
CWSLEEP  SLEEP VSS 11f

.ends ref_trim
