.subckt ota vdd vss inp inn out ibias

* input pair, weak inversion, n-well on the common source
xm1_1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm1_2 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm1_3 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm1_4 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm2_1 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm2_2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm2_3 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm2_4 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58

* tail, 16 units of the bias reference
xmt_1 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_2 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_3 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_4 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_5 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_6 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_7 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_8 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_9 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_10 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_11 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_12 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_13 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_14 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_15 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt_16 tail vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads and nmos mirrors, weak inversion to keep the pair drains low at 125 c
xm3c d1 ibias s3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm3 s3 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58
xm6c out ibias s6 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm6 s6 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58
xm4c d2 ibias s4 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm4 s4 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58
xm8c p1 ibias s8 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm8 s8 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58

* pmos mirror to the output
xm9c p1 vcp s9 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm9 s9 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm10c out vcp s10 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm10 s10 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bias
xmbn_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt_sink vtp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt vtp vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbc_sink vcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cw_tail tail vss 20f
cw_d1 d1 vss 20f
cw_d2 d2 vss 20f
cw_s3 s3 vss 10f
cw_s4 s4 vss 10f
cw_s6 s6 vss 10f
cw_s8 s8 vss 10f
cw_p1 p1 vss 20f
cw_s9 s9 vss 10f
cw_s10 s10 vss 10f
cw_vtp vtp vss 20f
cw_vcp vcp vss 20f
.ends ota
