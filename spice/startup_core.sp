.subckt startup_core vdd vss isu vref va
* sink, takes the start-up current once vref passes about 0.6 v
xmsink isu vref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector into va, on while vref is low
* the well is tied to vdd, so its drain junction stays reverse biased when isu falls below va
xminj va vref isu vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_isu isu vss 5f
.ends startup_core
