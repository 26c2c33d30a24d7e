.subckt startup_ref vdd vss en pg
* replica of one and a half branches
xmr0 sn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr1 sn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 sn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold sink, off with en low
* w is 0.5 because the w 0.42, l 20 nfet_01v8 gives no operating point at ss, -40 c
xms0 sn en s1 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.14 to 0.56 ua over the crossings, so the replica trips at 90 to 380 na a branch
xms1 s1 en s2 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2 s2 en s3 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms3 s3 en s4 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms4 s4 en s5 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms5 s5 en s6 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms6 s6 en s7 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms7 s7 en s8 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms8 s8 en s9 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms9 s9 en s10 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms10 s10 en s11 vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms11 s11 en vss vss sky130_fd_pr__nfet_01v8 l=20 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense node held high with en low, so the inverter rests with sk low
xmrest sn en vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverter
xmip sk sn vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin sk sn vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down on pg
xmnp pg sk np vss sky130_fd_pr__nfet_01v8 l=8 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 to 16 ua with pg at vdd
xmnp_en np en vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_sn sn vss 5f
cw_sk sk vss 2f
cw_np np vss 1f
.ends startup_ref
