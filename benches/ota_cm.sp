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

* replicas of one tail unit and one unit of each pair side at the drawn devices' terminal
* voltages, read for their operating points, because extraction renumbers the devices
ereplica_vtp replica_vtp 0 xdut.vtp 0 1
ereplica_tail replica_tail 0 xdut.tail 0 1
ereplica_vdd replica_vdd 0 vdd 0 1
ereplica_d1 replica_d1 0 xdut.d1 0 1
ereplica_d2 replica_d2 0 xdut.d2 0 1
ereplica_inp replica_inp 0 inp 0 1
ereplica_inn replica_inn 0 inn 0 1
xreplica_tail replica_tail replica_vtp replica_vdd replica_vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreplica_p replica_d1 replica_inp replica_tail replica_tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
xreplica_n replica_d2 replica_inn replica_tail replica_tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58

.control
op
let cm = v(vbe)
let tail_margin = (@m.xreplica_tail.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xreplica_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let vsd_p = @m.xreplica_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd_n = @m.xreplica_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let pair_vsd = min(vsd_p, vsd_n)*1000
let pair_margin = min(vsd_p - @m.xreplica_p.msky130_fd_pr__pfet_01v8_lvt[vdsat], vsd_n - @m.xreplica_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
echo "cm_input_v = $&cm"
echo "cm_margin_mv = $&tail_margin"
echo "pair_vsd_mv = $&pair_vsd"
echo "pair_margin_mv = $&pair_margin"
.endc
.end
