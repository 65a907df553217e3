* die-to-die threshold shifts of the two nfet flavours, in mV
* They feed the kit's process-variation parameters, which the installed models
* leave at zero, so a row can set each flavour on its own.
.param dsvt=0
.param dlvt=0
.param sw_vth0_sky130_fd_pr__nfet_01v8_mc={dsvt*1e-3}
.param sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc={dlvt*1e-3}
