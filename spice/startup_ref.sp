.subckt startup_ref vdd vss pg na
* weak pull-up
xmpu0 sm vss vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ two longest devices in series, under 0.5 ua at ff
xmpu1 sn vss sm vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* current sense on the emitter
xmns sn na vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides the pull-up once na reaches vbe at ff, 125 c

* pull-down on pg
xmnp pg sn vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ bounds the start-up current

* wire loads
cw_sm sm vss 2f
cw_sn sn vss 5f
.ends startup_ref
