ota output swing at 0.25 V and 1.0 V
.include ../spice/ota.sp

vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ibias vdd bias 5u
xdut vdd 0 inp inn out bias ota
cload out vdd 50p
cpar out 0 1.5p

ipnp vdd vbe 10u
xq 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
vinn inn vbe 0

* out is forced, the servo moves inp until the ota sources no current
vforce out 0 0.25
hservo err 0 vforce -1e7
rservo err inp 1

* replicas of the output branch's devices at the drawn devices' terminal voltages, read for
* their operating points, because extraction renumbers the devices
ereplica_d1 replica_d1 0 xdut.d1 0 1
ereplica_s6 replica_s6 0 xdut.s6 0 1
ereplica_bias replica_bias 0 bias 0 1
ereplica_out replica_out 0 out 0 1
ereplica_p1 replica_p1 0 xdut.p1 0 1
ereplica_s10 replica_s10 0 xdut.s10 0 1
ereplica_vcp replica_vcp 0 xdut.vcp 0 1
ereplica_vdd replica_vdd 0 vdd 0 1
xm6 replica_s6 replica_d1 0 0 sky130_fd_pr__nfet_01v8_lvt w=75 l=6 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm6c replica_out replica_bias replica_s6 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm10 replica_s10 replica_p1 replica_vdd replica_vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm10c replica_out replica_vcp replica_s10 replica_vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

.control
* vds - vdsat of the output branch at each end of the swing; for the pfets both read as magnitudes
let least = 1e4
let sink_least = 1e4
foreach level 250 1000
  alter vforce dc = {$level}m
  op
  if abs(v(inp) - v(inn)) > 0.05
    echo "servo lost balance"
    quit 1
  end
  foreach device xm6 xm6c
    let margin = (@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
    echo "{$device}_out{$level}_mv = $&margin"
    let least = min(least, margin)
    let sink_least = min(sink_least, margin)
  end
  foreach device xm10 xm10c
    let margin = (@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
    echo "{$device}_out{$level}_mv = $&margin"
    let least = min(least, margin)
  end
end
echo "swing_margin_mv = $&least"
echo "sink_margin_mv = $&sink_least"
.endc
.end
