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
let tail_margin = (@m.xdut.xmt_1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmt_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let vsd1 = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd2 = @m.xdut.xm2_1.msky130_fd_pr__pfet_01v8_lvt[vds]
let mar1 = vsd1 - @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mar2 = vsd2 - @m.xdut.xm2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_vsd = vecmin(vsd1 + 0*vsd2)*1000
if vsd2 < vsd1
  let pair_vsd = vsd2*1000
end
let pair_margin = mar1*1000
if mar2 < mar1
  let pair_margin = mar2*1000
end
echo "cm_input_v = $&cm"
echo "cm_margin_mv = $&tail_margin"
echo "pair_vsd_mv = $&pair_vsd"
echo "pair_margin_mv = $&pair_margin"
let vtail = v(xdut.tail)
let vd1 = v(xdut.d1)
let vd2 = v(xdut.d2)
let vbias = v(bias)
let vcp = v(xdut.vcp)
let vtp = v(xdut.vtp)
let vs6 = v(xdut.s6)
let vs10 = v(xdut.s10)
let vinp = v(inp)
echo "debug tail=$&vtail d1=$&vd1 d2=$&vd2 bias=$&vbias vcp=$&vcp vtp=$&vtp s6=$&vs6 s10=$&vs10 inp=$&vinp"
let idd = -i(vsupply)*1e6
echo "debug idd=$&idd"
let itail = @m.xdut.xmt_1.msky130_fd_pr__pfet_01v8_lvt[id]*16e6
let i6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i10 = @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ibt = @m.xdut.xmbt.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ibc = @m.xdut.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "debug itail=$&itail i6=$&i6 i10=$&i10 ibt=$&ibt ibc=$&ibc"
.endc
.end
