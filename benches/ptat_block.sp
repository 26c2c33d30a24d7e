ptat_ref with its start-up circuit alone, currents and headroom
.include ../spice/ptat_ref.sp
.include ../spice/startup_ref.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vdd pg na iota isu iout0 iout1 iout2 iout3 ptat_ref
xstart vdd 0 vdd pg startup_ref

* consumers: the outputs held at 1.2 V, the OTA's bias diode, the core start-up's sink
vhold0 iout0 0 1.2
vhold1 iout1 0 1.2
vhold2 iout2 0 1.2
vhold3 iout3 0 1.2
xota_bias iota iota 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_sink isu isu 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
foreach output 0 1 2 3
  let iout_ua = i(vhold$output)*1e6
  echo "iout_ua = $&iout_ua"
end
let iota_ua = @m.xota_bias.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let isu_ua = @m.xstart_sink.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_ua = (-i(vsupply) - i(vhold0) - i(vhold1) - i(vhold2) - i(vhold3))*1e6
let startup_leak_na = @m.xstart.xmnp.msky130_fd_pr__nfet_01v8[id]*1e9
echo "iota_ua = $&iota_ua"
echo "isu_ua = $&isu_ua"
echo "idd_ua = $&idd_ua"
echo "startup_leak_na = $&startup_leak_na"

* headroom of every device of the reference, the start-up switches excluded
let ptat_margin_mv = 1e4
foreach device xmn1 xmn2
  let margin = (@m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
  echo "sat_{$device}_mv = $&margin"
  let ptat_margin_mv = min(ptat_margin_mv, margin)
end
foreach device xmnd xmnt
  let margin = (@m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "sat_{$device}_mv = $&margin"
  let ptat_margin_mv = min(ptat_margin_mv, margin)
end
foreach device xmp1 xmp2
  let margin = (abs(@m.xdut.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo "sat_{$device}_mv = $&margin"
  let ptat_margin_mv = min(ptat_margin_mv, margin)
end
foreach device xmpa0 xmpa1 xmpb0 xmpb1 xmpt xmota0 xmsu xmvc
  let margin = (abs(@m.xdut.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo "sat_{$device}_mv = $&margin"
  let ptat_margin_mv = min(ptat_margin_mv, margin)
end
foreach output xmo0 xmo1 xmo2 xmo3
  let margin = (abs(@m.xdut.xcell.{$output}.xm0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell.{$output}.xm0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo "sat_{$output}_mv = $&margin"
  let ptat_margin_mv = min(ptat_margin_mv, margin)
end
foreach output xmo0 xmo1 xmo2 xmo3
  let margin = (abs(@m.xdut.xcell.{$output}.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell.{$output}.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo "sat_{$output}_cascode_mv = $&margin"
  let ptat_margin_mv = min(ptat_margin_mv, margin)
end
let margin = (@m.xdut.xcell.xmvs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell.xmvs.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "sat_xmvs_mv = $&margin"
let ptat_margin_mv = min(ptat_margin_mv, margin)
echo "ptat_margin_mv = $&ptat_margin_mv"
.endc
.end
