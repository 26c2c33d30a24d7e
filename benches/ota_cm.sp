ota input common mode at the pnp vbe
.include ../spice/ota.sp

vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ibias vdd bias 5u
xdut vdd 0 inp inn out bias ota
cload out vdd 50p
cpar out 0 1.5p

* inputs at the vbe of one diode-connected pnp fed 10 uA
ipnp vdd vbe 10u
xq 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
vinn inn vbe 0

* out held at 0.5 V, the servo moves inp until the ota sources no current
vforce out 0 0.5
hservo err 0 vforce -1e7
rservo err inp 1

.control
op
let cm = v(vbe)
let tail_margin = (@m.xdut.xtail.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xtail.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let vsd_p = @m.xdut.xpair_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd_n = @m.xdut.xpair_n.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let pair_vsd = min(vsd_p, vsd_n)*1000
let pair_margin = min(vsd_p - @m.xdut.xpair_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat], vsd_n - @m.xdut.xpair_n.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "cm_input_v = $&cm"
echo "cm_margin_mv = $&tail_margin"
echo "pair_vsd_mv = $&pair_vsd"
echo "pair_margin_mv = $&pair_margin"
.endc
.end
