.subckt startup_core vdd vss isu vref va
* sink
xmsink isu vref vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes half the current at vref 0.46 v (ff) to 0.62 v (ss)

* injector into va
* the well is tied to vdd because isu falls below va once the sink is on, and a well on isu would forward bias the drain junction
xminj va vref isu vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide lvt holds isu 0.3 v below vdd at ss while the sink takes over

* wire loads
cw_isu isu vss 5f
.ends startup_core
