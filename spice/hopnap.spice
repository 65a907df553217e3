* hopnap: nanopower threshold-difference voltage reference

.subckt hopnap VDD VSS EN VREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xpower   VDD  VSS EN VDDA SLEEP HOLD_N HOLD ref_power
xcurrent VDDA VSS SLEEP HOLD_N NP VPC NG NB ref_current
xstartup VDDA VSS HOLD NP NG NB VREF_HOLD ref_startup
xtrim    VDDA VSS SLEEP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+        B0 B1 B2 B3 B0N B1N B2N B3N T1 T2 T3 T4 T5 T6 T7 T1N T2N T3N T4N T5N T6N T7N ref_trim
xoutput  VDDA VSS SLEEP VREF_HOLD NP VPC NB VREF
+        B0 B1 B2 B3 B0N B1N B2N B3N T1 T2 T3 T4 T5 T6 T7 T1N T2N T3N T4N T5N T6N T7N ref_output

* route between blocks
CWEN        EN        VSS 2.5f
CWVREF      VREF      VSS 2.5f
CWVDDA      VDDA      VSS 4.5f
CWSLEEP     SLEEP     VSS 4f
CWHOLD_N    HOLD_N    VSS 3f
CWHOLD      HOLD      VSS 3f
CWNP        NP        VSS 3.5f
CWVPC       VPC       VSS 3f
CWNG        NG        VSS 3f
CWNB        NB        VSS 3.5f
CWVREF_HOLD VREF_HOLD VSS 3f
CWTRIM0     TRIM0     VSS 2.5f
CWTRIM1     TRIM1     VSS 2.5f
CWTRIM2     TRIM2     VSS 2.5f
CWTRIM3     TRIM3     VSS 2.5f
CWTRIM4     TRIM4     VSS 2.5f
CWTRIM5     TRIM5     VSS 2.5f
CWTRIM6     TRIM6     VSS 2.5f
CWB0        B0        VSS 3f
CWB1        B1        VSS 3f
CWB2        B2        VSS 3f
CWB3        B3        VSS 3f
CWB0N       B0N       VSS 3f
CWB1N       B1N       VSS 3f
CWB2N       B2N       VSS 3f
CWB3N       B3N       VSS 3f
CWT1        T1        VSS 3f
CWT2        T2        VSS 3f
CWT3        T3        VSS 3f
CWT4        T4        VSS 3f
CWT5        T5        VSS 3f
CWT6        T6        VSS 3f
CWT7        T7        VSS 3f
CWT1N       T1N       VSS 3f
CWT2N       T2N       VSS 3f
CWT3N       T3N       VSS 3f
CWT4N       T4N       VSS 3f
CWT5N       T5N       VSS 3f
CWT6N       T6N       VSS 3f
CWT7N       T7N       VSS 3f

.ends hopnap
