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
xm1 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, 2.5 ua a unit, wide for a low vdsat when cold
xm2 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm4 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm5 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm9 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm10 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm11 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm12 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm13 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm14 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm15 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm16 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm17 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm18 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm19 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm20 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm21 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm22 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm23 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm24 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm25 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm26 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm27 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends ota_tail

.subckt ota_bleed drain gate vss
xm1a drain gate n1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two ibias diode units in series, 1.25 ua
xm1b n1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2a drain gate n2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2b n2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3a drain gate n3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3b n3 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4a drain gate n4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4b n4 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5a drain gate n5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5b n5 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6a drain gate n6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6b n6 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7a drain gate n7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7b n7 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8a drain gate n8 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8b n8 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm9a drain gate n9 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm9b n9 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm10a drain gate n10 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm10b n10 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm11a drain gate n11 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm11b n11 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm12a drain gate n12 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm12b n12 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm13a drain gate n13 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm13b n13 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm14a drain gate n14 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm14b n14 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm15a drain gate n15 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm15b n15 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm16a drain gate n16 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm16b n16 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm17a drain gate n17 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm17b n17 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm18a drain gate n18 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm18b n18 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm19a drain gate n19 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm19b n19 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ota_bleed

.subckt ota vdd vss inp inn out ibias

* input pair, 15 units a side, n-well on the common source
xpair_p d1 inp tail ota_pair_half
xpair_n d2 inn tail ota_pair_half

* tail, 27 units
xtail tail vtp vdd ota_tail

* bleed sinks
* each takes about 25 ua of the 35 ua pair half at tt, so the loads run at 10 ua. the low load vgs keeps
* the pair drains low when hot at fs, and the low load gm cuts the load and mirror noise.
* the bleed gate is a copy of the tail's own bias, so the bleed cannot run ahead of a slow pmos tail
* while the bias comes up; gated from ibias it pulled the pair's drains and tail down at start-up,
* and the pair's gate capacitance dragged va and vb below ground at fs, 125 c
xbleed_p d1 vbl vss ota_bleed
xbleed_n d2 vbl vss ota_bleed

* nmos loads and mirrors
xm3c d1 ibias s3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ weak inversion, l 2 for output resistance
xm3 s3 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=6 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 10 ua, short enough for a mirror pole near 8 mhz
xm6c out ibias s6 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm6 s6 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=6 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm4c d2 ibias s4 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm4 s4 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=6 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm8c p1 ibias s8 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm8 s8 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=6 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* pmos mirror
xm9c p1 vcp s9 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ l 1.5 for output resistance
xm9 s9 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ strong inversion, low gm, long l for output resistance
xm10c out vcp s10 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm10 s10 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* bias
xmbn_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the nmos cascode gate
xmbn_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second unit of the diode
xmbt_sink vtp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the diode, 2.5 ua
xmbt vtp vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit
xmbl vbl vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit, 2.5 ua
xmbl_diode vbl vbl vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one ibias diode unit at its own current
xmbc_sink vcp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the diode, 2.5 ua
xmbc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the pmos cascode gate

.ends ota
