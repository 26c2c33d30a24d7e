.subckt ota_pair_half drain gate source
xm1 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ weak inversion, long l for flicker
xm2 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm3 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm4 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm5 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm6 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm7 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm8 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm9 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm10 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm11 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm12 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm13 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm14 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xm15 drain gate source source sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
.ends ota_pair_half

.subckt ota_tail tail gate vdd
xm1 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, 2.5 ua a unit
xm2 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm8 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm9 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm10 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm11 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm12 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm13 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm14 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm15 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm16 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm17 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm18 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm19 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm20 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ota_tail

.subckt ota vdd vss inp inn out ibias

* input pair, 15 units a side, n-well on the common source
xpair_p d1 inp tail ota_pair_half
xpair_n d2 inn tail ota_pair_half

* tail, 20 units
xtail tail vtp vdd ota_tail

* nmos loads and mirrors
xm3c d1 ibias s3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ weak inversion, low vdsat, l 2 for output resistance
xm3 s3 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=12 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ low vgs keeps the pair drains low at 125 c
xm6c out ibias s6 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ weak inversion, low vdsat, l 2 for output resistance
xm6 s6 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=12 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ low vgs keeps the pair drains low at 125 c
xm4c d2 ibias s4 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ weak inversion, low vdsat, l 2 for output resistance
xm4 s4 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=12 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ low vgs keeps the pair drains low at 125 c
xm8c p1 ibias s8 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ weak inversion, low vdsat, l 2 for output resistance
xm8 s8 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=12 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ low vgs keeps the pair drains low at 125 c

* pmos mirror
xm9c p1 vcp s9 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ l 1.5 for output resistance
xm9 s9 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ strong inversion, low gm, long l for output resistance
xm10c out vcp s10 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ l 1.5 for output resistance
xm10 s10 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ strong inversion, low gm, long l for output resistance

* bias
xmbn_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the nmos cascode gate
xmbn_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second unit of the diode
xmbt_sink vtp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the diode, 2.5 ua
xmbt vtp vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail unit
xmbc_sink vcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the diode, 2.5 ua
xmbc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the pmos cascode gate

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
