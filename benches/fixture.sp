* blocks and top level
.include ../spice/ota.sp
.include ../spice/bgr_core.sp
.include ../spice/ptat_ref.sp
.include ../spice/startup_ref.sp
.include ../spice/startup_core.sp
.include ../spice/lanrefbias.sp

* supply feed
rsupply supply vdd 1

* vref consumer: an input gate and its filter capacitor
xvref_gate vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvref_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias outputs held by their consumers, sensed by zero-volt sources
vhold0 iout0 href 0
vhold1 iout1 href 0
vhold2 iout2 href 0
vhold3 iout3 href 0
