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
    let margin = (@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
    echo "{$device}_out{$level}_mv = $&margin"
    let least = min(least, margin)
    let sink_least = min(sink_least, margin)
  end
  foreach device xm10 xm10c
    let margin = (@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
    echo "{$device}_out{$level}_mv = $&margin"
    let least = min(least, margin)
  end
end
echo "swing_margin_mv = $&least"
echo "sink_margin_mv = $&sink_least"
.endc
.end
