* hopnap: nanopower threshold-difference voltage reference

.subckt hopnap VDD VSS EN VREF
xpower   VDD  VSS EN VDDA SLEEP HOLD_N HOLD ref_power
xcurrent VDDA VSS SLEEP HOLD_N NP VPC NG NB ref_current
xstartup VDDA VSS HOLD NP NG NB VREF_HOLD ref_startup
xoutput  VDDA VSS SLEEP VREF_HOLD NP VPC NB VREF ref_output
.ends hopnap
