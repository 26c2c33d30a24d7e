* Test input for the model's netlist reader: an instance of a cell that the file does not hold.
.subckt bgr_core vdd vss vg va vb vref
xm1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1
xr1 vb e2 vss missing_chain
.ends
