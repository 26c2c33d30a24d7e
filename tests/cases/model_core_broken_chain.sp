* Test input for the model's netlist reader: R1's chain is open between n1 and n2,
* so no chain runs from vb to e2.
.subckt bgr_core vdd vss vg va vb vref
xm1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xm2 d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xm3 vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xrd1 d1 va vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2 d2 vb vss sky130_fd_pr__res_high_po_1p41 l=7.6
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1a vb n1 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr1b n2 e2 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xr2 vref e3 vss sky130_fd_pr__res_high_po_5p73 l=8.2
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
