.subckt ptat_ref_amp vdd vss na nb nt pg
* input pair, weak inversion
xmn1 pg na ns vss sky130_fd_pr__nfet_01v8_lvt l=6 w=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ low vgs keeps the tail saturated at ss, -40 c; 360 um2 because each mv of offset moves the outputs by 1.8 %
xmn2 nd nb ns vss sky130_fd_pr__nfet_01v8_lvt l=6 w=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load
xmp1 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ w/l of the tail source, so that with pg low the load still carries the whole tail and the amplifier cannot latch there
xmp2 pg nd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail
xmnd nt nt vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnt ns nt vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low vdsat at 1 ua

* wire loads
cw_ns ns vss 5f
cw_nd nd vss 5f
cw_nt nt vss 5f
.ends ptat_ref_amp

.subckt ptat_ref_r10 top bottom vss
xr0 top n1 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr1 n1 n2 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2 n2 n3 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr3 n3 n4 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr4 n4 n5 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr5 n5 n6 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr6 n6 n7 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr7 n7 n8 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr8 n8 n9 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr9 n9 bottom vss sky130_fd_pr__res_high_po_5p73 l=8.2

* wire loads
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_n3 n3 vss 2f
cw_n4 n4 vss 2f
cw_n5 n5 vss 2f
cw_n6 n6 vss 2f
cw_n7 n7 vss 2f
cw_n8 n8 vss 2f
cw_n9 n9 vss 2f
.ends ptat_ref_r10

.subckt ptat_ref_output out pg vc vdd vss
* ten mirror units, 10 ua at 27 c
xm0 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78  $ w 8.1 makes up for the 0.37 v vsd that the cascode leaves at tt, against 1.07 v in the branch units
xm1 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm2 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm3 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm4 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm5 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm6 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm7 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm8 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78
xm9 mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8.1 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78

* cascode
xmc out vc mid vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide for weak inversion and a small vsdsat at 10 ua, l 1 for gain

* wire loads
cw_mid mid vss 5f
.ends ptat_ref_output

.subckt ptat_ref_cell vdd vss pg na nb nt vc iota isu iout0 iout1 iout2 iout3
* branch sources, 2 ua each
xmpa0 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of every mirror, 32 um2 for matching, vdsat near 0.15 v
xmpa1 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb0 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb1 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ptat resistor, vt ln(8) / 2 ua in fifty 537 ohm units
xr3a nb nr1 vss ptat_ref_r10
xr3b nr1 nr2 vss ptat_ref_r10
xr3c nr2 nr3 vss ptat_ref_r10
xr3d nr3 nr4 vss ptat_ref_r10
xr3e nr4 ne vss ptat_ref_r10

* bipolars, 1 to 8
xqa vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40

* amplifier tail bias
xmpt nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one unit, 1 ua, so the loop regenerates quickly once the start-up circuit lets go

* outputs
xmo0 iout0 pg vc vdd vss ptat_ref_output
xmo1 iout1 pg vc vdd vss ptat_ref_output
xmo2 iout2 pg vc vdd vss ptat_ref_output
xmo3 iout3 pg vc vdd vss ptat_ref_output
xmota0 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmota1 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmota2 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmota3 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmota4 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsu isu pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias from a copy of the amplifier's tail current, so no loop of its own
xmvc vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ strong inversion at 1 ua, so vc leaves the units 0.26 v at ss and -40 c, 0.53 v at ff and 125 c
xmvs vc nt vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of the tail diode, 1 ua

* compensation
xcc vdd pg sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ about 0.8 pf, the mirror gates add some 6.5 pf more

* wire loads
cw_pg pg vss 40f
cw_na na vss 10f
cw_nb nb vss 10f
cw_ne ne vss 20f
cw_nt nt vss 5f
cw_vc vc vss 20f
cw_nr1 nr1 vss 2f
cw_nr2 nr2 vss 2f
cw_nr3 nr3 vss 2f
cw_nr4 nr4 vss 2f
.ends ptat_ref_cell

.subckt ptat_ref vdd vss en pg na iota isu iout0 iout1 iout2 iout3
xamp vdd vss na nb nt pg ptat_ref_amp
xcell vdd vss pg na nb nt vc iota isu iout0 iout1 iout2 iout3 ptat_ref_cell

* power-down, pg to vdd turns every mirror and the amplifier's tail off
xmoff pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vc to vdd turns the output cascodes off, so the bias outputs float
xmoff_vc vc en vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, only the cascode gates hang on it

* iota to vss with en low, because the ota's bias diode otherwise floats up on the mirrors'
* leakage and lets the ota's wide lvt tail draw some 3 ua at ff, 125 c
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff_iota iota enb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_enb enb vss 2f
.ends ptat_ref
