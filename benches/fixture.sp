* blocks and top level
.include ../spice/ota.sp
.include ../spice/bgr_core.sp
.include ../spice/ptat_ref.sp
.include ../spice/startup_ref.sp
.include ../spice/startup_core.sp
.include ../spice/lanrefbias.sp

* supply feed
rsupply supply vdd 1

* enable, driven from the supply through a logic output's 1 kohm and held high; the
* enable benches move en_fall and en_rise into their run, with 10 ns edges
.param en_fall=1 en_rise=1
ben en_drive 0 v = v(vdd)*(min(1, max(0, ({en_fall} - time)/10n)) + min(1, max(0, (time - {en_rise})/10n)))
ren en_drive en 1k

* vref consumer: an input gate and its filter capacitor
xvref_gate vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvref_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias outputs held by their consumers, sensed by zero-volt sources
vhold0 iout0 href 0
vhold1 iout1 href 0
vhold2 iout2 href 0
vhold3 iout3 href 0
