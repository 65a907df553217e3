* hopnap: nanopower threshold-difference voltage reference

.subckt hopnap VDD VSS EN VREF
xpower   VDD  VSS EN VDDA SLEEP HOLD_N HOLD ref_power
xcurrent VDDA VSS SLEEP HOLD_N NP VPC NG NB ref_current
xstartup VDDA VSS HOLD NP NG NB VREF_HOLD ref_startup
xoutput  VDDA VSS SLEEP VREF_HOLD NP VPC NB VREF ref_output

* route between blocks
CWEN        EN        VSS 2.5f
CWVREF      VREF      VSS 2.5f
CWVDDA      VDDA      VSS 4f
CWSLEEP     SLEEP     VSS 3.5f
CWHOLD_N    HOLD_N    VSS 3f
CWHOLD      HOLD      VSS 3f
CWNP        NP        VSS 3.5f
CWVPC       VPC       VSS 3f
CWNG        NG        VSS 3f
CWNB        NB        VSS 3.5f
CWVREF_HOLD VREF_HOLD VSS 3f

.ends hopnap
