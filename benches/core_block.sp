bandgap core block with start-up and error amplifier
.include ../spice/bgr_core.sp
.include ../spice/startup_core.sp
.include ../spice/ota.sp

* supply, ramped from zero in the transient
vsup vin 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vin vdd 1

* bias currents standing in for the ptat reference
* each falls to zero within 0.2 v of vdd, as the pmos mirror it replaces does, and follows the ramp
bbias vdd ibias i = 5u*min(1, max(0, (v(vdd)-v(ibias))*5))
bstart vdd isu i = 1u*min(1, max(0, (v(vdd)-v(isu))*5))

* blocks
xcore vdd 0 vg va vb vref bgr_core
xstart vdd 0 isu vref va_start startup_core
xamp vdd 0 vb va vg ibias ota

* injector current into va
vinj va_start va 0

* vref load
xload vdd vref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
* box temperature coefficient
dc temp -40 125 1
meas dc vref_27 find v(vref) at=27
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
let tc_ppm = 1e6*(vref_max - vref_min)/(vref_27*165)
echo "tc_ppm = $&tc_ppm"

op
let vref_op = v(vref)
let i_m1_ua = 1e6*(@m.xcore.xm1a.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm1b.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm1c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm1d.msky130_fd_pr__pfet_01v8[id])
let i_m2_ua = 1e6*(@m.xcore.xm2a.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm2b.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm2c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm2d.msky130_fd_pr__pfet_01v8[id])
let i_m3_ua = 1e6*(@m.xcore.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm3b.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm3c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm3d.msky130_fd_pr__pfet_01v8[id])
let m3_margin_mv = 1e3*(abs(@m.xcore.xm3a.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xm3a.msky130_fd_pr__pfet_01v8[vdsat])
echo "vref = $&vref_op"
echo "i_m1_ua = $&i_m1_ua"
echo "i_m2_ua = $&i_m2_ua"
echo "i_m3_ua = $&i_m3_ua"
echo "m3_margin_mv = $&m3_margin_mv"

* start-up from zero
tran 20n 30u uic
meas tran vref_end find v(vref) at=30u
meas tran leak avg i(vinj) from=28u to=30u
let startup_err_pct = 100*abs(vref_end/op1.vref_op - 1)
let inj_leak_na = 1e9*leak
echo "startup_err_pct = $&startup_err_pct"
echo "inj_leak_na = $&inj_leak_na"

.endc
.end
