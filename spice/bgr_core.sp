.subckt bgr_core vdd vss vg va vb vref
* current mirror
xm1a d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ long and 1600 um2 a branch for low gm and flicker noise; wide so that m3 stays saturated at 125 c and 1.62 v
xm1b d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm1c d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm1d d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2a d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ four fingers as m1
xm2b d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2c d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2d d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm3a vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ four fingers as m1; long l keeps the output conductance low for dc psrr
xm3b vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm3c vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm3d vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* drain resistors
* each matches r2 at the core current, so m1 and m2 sit at vref's drain level and all three
* mirror devices move alike with vdd; narrow units keep the pole at d1 and d2 well above the loop's crossover
xrd1u0 d1 rd1n0 vss sky130_fd_pr__res_high_po_1p41 l=7.6  $ 23 units with the head-to-body ratio of an r2 unit, so the two track over temperature
xrd1u1 rd1n0 rd1n1 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u2 rd1n1 rd1n2 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u3 rd1n2 rd1n3 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u4 rd1n3 rd1n4 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u5 rd1n4 rd1n5 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u6 rd1n5 rd1n6 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u7 rd1n6 rd1n7 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u8 rd1n7 rd1n8 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u9 rd1n8 rd1n9 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u10 rd1n9 rd1n10 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u11 rd1n10 rd1n11 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u12 rd1n11 rd1n12 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u13 rd1n12 rd1n13 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u14 rd1n13 rd1n14 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u15 rd1n14 rd1n15 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u16 rd1n15 rd1n16 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u17 rd1n16 rd1n17 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u18 rd1n17 rd1n18 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u19 rd1n18 rd1n19 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u20 rd1n19 rd1n20 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u21 rd1n20 rd1n21 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd1u22 rd1n21 va vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u0 d2 rd2n0 vss sky130_fd_pr__res_high_po_1p41 l=7.6  $ as rd1
xrd2u1 rd2n0 rd2n1 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u2 rd2n1 rd2n2 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u3 rd2n2 rd2n3 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u4 rd2n3 rd2n4 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u5 rd2n4 rd2n5 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u6 rd2n5 rd2n6 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u7 rd2n6 rd2n7 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u8 rd2n7 rd2n8 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u9 rd2n8 rd2n9 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u10 rd2n9 rd2n10 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u11 rd2n10 rd2n11 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u12 rd2n11 rd2n12 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u13 rd2n12 rd2n13 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u14 rd2n13 rd2n14 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u15 rd2n14 rd2n15 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u16 rd2n15 rd2n16 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u17 rd2n16 rd2n17 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u18 rd2n17 rd2n18 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u19 rd2n18 rd2n19 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u20 rd2n19 rd2n20 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u21 rd2n20 rd2n21 vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2u22 rd2n21 vb vss sky130_fd_pr__res_high_po_1p41 l=7.6

* pnp stack
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ eight units, delta vbe = vt ln 8
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* r1
xr1 vb e2 vss bgr_core_r10  $ ten units, 10 ua at 27 c

* r2
xr2s1 vref r2n1 vss bgr_core_r10  $ 88 units, least box tc at tt
xr2s2 r2n1 r2n2 vss bgr_core_r10
xr2s3 r2n2 r2n3 vss bgr_core_r10
xr2s4 r2n3 r2n4 vss bgr_core_r10
xr2s5 r2n4 r2n5 vss bgr_core_r10
xr2s6 r2n5 r2n6 vss bgr_core_r10
xr2s7 r2n6 r2n7 vss bgr_core_r10
xr2s8 r2n7 r2n8 vss bgr_core_r10
xr2u0 r2n8 r2u0 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u1 r2u0 r2u1 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u2 r2u1 r2u2 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u3 r2u2 r2u3 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u4 r2u3 r2u4 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u5 r2u4 r2u5 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u6 r2u5 r2u6 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2u7 r2u6 e3 vss sky130_fd_pr__res_high_po_5p73 l=8.2

* compensation, about 53 pf
* the lvt gate stays inverted because vg sits at least 1 v below vdd; the mim is drawn above it
xcg1 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58  $ 5500 um2, about 41 pf inverted
xcg2 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg3 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg4 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg5 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg6 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg7 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg8 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg9 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg10 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcm1 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 6300 um2, about 12.6 pf, bottom plate on vdd
xcm2 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bgr_core

.subckt bgr_core_r10 top bottom sub
xr1 top n1 sub sky130_fd_pr__res_high_po_5p73 l=8.2  $ about 537 ohm a unit
xr2 n1 n2 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr3 n2 n3 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr4 n3 n4 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr5 n4 n5 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr6 n5 n6 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr7 n6 n7 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr8 n7 n8 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr9 n8 n9 sub sky130_fd_pr__res_high_po_5p73 l=8.2
xr10 n9 bottom sub sky130_fd_pr__res_high_po_5p73 l=8.2
.ends bgr_core_r10
