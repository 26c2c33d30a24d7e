.subckt startup_core vdd vss en isu na vg va vb vref
* core current sense
xmsense ns vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a tenth of an m1 finger, 0.25 ua at 10 ua in the core
xmsense_d ns ns vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isu sink
* eight times the sense current takes all of isu once the core carries 2 to 4 ua, well under its least operating current of 6.8 ua
xmsteal isu ns vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* injector gate, pulled low while isu stands high
* the inverter trips two vgs up, above any vbe, so that va cannot hold isu high through the injector once the sink draws it down
xmpu0 pu vss vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu1 ng vss pu vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xminv ng isu ninv vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv_d ninv ninv vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector into va
* the well is tied to vdd because isu falls below va once the sink is on, and a well on isu would forward bias the drain junction
xminj va ng isu vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input clamps, one on each side of the ota
* when en rises, the ota's input pair gives up the channel charge that it gathered at a
* vsg of about 1.5 v while off, and drags va and vb down to -1 v; each clamp lifts its node
* back to one lvt threshold under ptat_ref's vbe at na; in operation its vgs is the vbe step
* from 2 to 10 ua, -42 mv at 27 c and -58 mv at 125 c, where its channel leaks 3.5 pa at ff
xmclamp_a vdd na va vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclamp_b vdd na vb vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down: vg to vdd turns m1 to m3 off, vref to vss, and isu to vss keeps the
* injector's inverter from drawing its pull-up current while the reference is off
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_vg vg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ moves cc's 53 pf by 1 v in about 0.2 us
xmoff_vref vref enb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_isu isu enb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_isu isu vss 5f
cw_ns ns vss 5f
cw_ng ng vss 5f
cw_ninv ninv vss 2f
cw_enb enb vss 2f
.ends startup_core
