.subckt startup_ref vdd vss en pg
* replica of a narrow mirror unit
xmr rd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ w 2 against the unit's 8, 0.31 ua at tt; l 4 as in the mirrors, so that it leaks as they do
xmrd rd rd vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrm0 kick rd vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two copies, so that seven floor devices set the threshold
xmrm1 kick rd vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold floor, pulls kick up from any supply above one pmos threshold
* a pfet_01v8 chain is nearly flat over temperature, so the pull-down lets go at 8 to 34 % of the
* loop's current over the crossings, highest cold at 1.98 v; an nmos chain falls when hot, where the
* loop runs highest
xmf0 kick vss f1 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 88 na at tt
xmf1 f1 vss f2 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf2 f2 vss f3 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf3 f3 vss f4 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf4 f4 vss f5 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf5 f5 vss f6 vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf6 f6 vss vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* threshold leak term
* eight replicas held off add four times the replica's own leakage at vsg = 0, so that pg a few tens
* of mv under vdd never reads as running when hot (a mirror unit leaks 18 na at fs, 125 c)
xml0 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml4 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml5 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml6 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml7 kick vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down on pg, off with en low
xmnp pg kick np vss sky130_fd_pr__nfet_01v8 l=8 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 to 16 ua with pg at vdd
xmnp_en np en vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_rd rd vss 2f
cw_kick kick vss 5f
cw_np np vss 1f
.ends startup_ref
