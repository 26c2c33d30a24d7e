.subckt bgr_core vdd vss vg va vb vref icas
* current mirror
xm1a va vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ long and 1600 um2 a branch for low gm and flicker noise; wide so that m3 stays saturated at 125 c and 1.62 v
xm1b va vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm1c va vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm1d va vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2a vb vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ four fingers as m1
xm2b vb vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2c vb vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2d vb vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm3a vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ four fingers as m1; long l keeps the output conductance low for dc psrr
xm3b vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm3c vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm3d vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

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
xr2s1 vref r2n1 vss bgr_core_r10  $ 90 units, least box tc at tt
xr2s2 r2n1 r2n2 vss bgr_core_r10
xr2s3 r2n2 r2n3 vss bgr_core_r10
xr2s4 r2n3 r2n4 vss bgr_core_r10
xr2s5 r2n4 r2n5 vss bgr_core_r10
xr2s6 r2n5 r2n6 vss bgr_core_r10
xr2s7 r2n6 r2n7 vss bgr_core_r10
xr2s8 r2n7 r2n8 vss bgr_core_r10
xr2s9 r2n8 e3 vss bgr_core_r10

* compensation, 45 pf
* the lvt gate stays inverted because vg sits at least 1 v below vdd; the mim is drawn above it
xcg1 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58  $ 4400 um2, about 33 pf inverted
xcg2 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg3 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg4 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg5 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg6 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg7 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcg8 vdd vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xcm1 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 6300 um2, about 12.6 pf, bottom plate on vdd
xcm2 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode bias input
xmcas_in icas icas vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_vg vg vss 20f
cw_va va vss 10f
cw_vb vb vss 10f
cw_vref vref vss 20f
cw_e2 e2 vss 10f
cw_e3 e3 vss 10f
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
