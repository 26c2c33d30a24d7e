* Test input for the model's netlist reader: a bgr_core of the circuit's form, cut down
* to two fingers a mirror device, four units an R1 and two an R2, one nested chain.
.subckt core_chain2 a b body
xu0 a mid body sky130_fd_pr__res_high_po_5p73 l=8.2
xu1 mid b body sky130_fd_pr__res_high_po_5p73 l=8.2
.ends

.subckt bgr_core vdd vss vg va vb vref
xm1a d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xm1b d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xm2a d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xm2b d2 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xm3a vref vg vdd vdd sky130_fd_pr__pfet_01v8 l=10
+ w=40 nf=1  $ a continuation line
xrd1 d1 va vss sky130_fd_pr__res_high_po_1p41 l=7.6
xrd2 d2 vb vss sky130_fd_pr__res_high_po_1p41 l=7.6
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1a vb n1 vss core_chain2
xr1b n1 e2 vss core_chain2
xr2 vref e3 vss core_chain2
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
