* live operating point of the macro instance x1
* The loop also has a dead state. Started near the running loop, with the start-up
* sense node high, an operating point takes about a second, where gmin stepping from
* a cold start takes minutes on the extracted core. Every bench that uses it prints
* its figures only when VREF is above 50 mV.
.nodeset v(x1.xstartup.sn)={vdd} v(x1.xstartup.sd)={vdd} v(x1.vref_hold)=0 v(vref)=0.14
.nodeset v(x1.nb)=0.72 v(x1.ng)=0.47 v(x1.np)={vdd-0.75} v(x1.vpc)={vdd-0.9} v(x1.vdda)={vdd}
.nodeset v(x1.xoutput.vg)=0.37 v(x1.xoutput.nf)=0.35 v(x1.xoutput.npo)={vdd-0.27}
.option itl1=500 itl2=500
