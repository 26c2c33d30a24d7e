lanrefbias vref and bias outputs at the operating point
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

* replica of one m3 finger at m3's terminal voltages, read for its saturation voltage,
* because the drawn core's devices are renumbered on extraction
ereplica_gate replica_gate 0 xdut.vg 0 1
ereplica_drain replica_drain 0 vref 0 1
ereplica_source replica_source 0 vdd 0 1
xreplica replica_drain replica_gate replica_source replica_source sky130_fd_pr__pfet_01v8 l=10 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ac probe of vref's source resistance, idle at the operating point
iprobe 0 vref dc 0 ac 1

.control
op
let vref_v = v(vref)
echo "vref = $&vref_v"
foreach output 0 1 2 3
  let iout_ua = i(vhold$output)*1e6
  echo "iout_ua = $&iout_ua"
end

let vg_v = v(xdut.vg)
echo "vg_v = $&vg_v"

* m1 drain against vref, which the drain resistors hold near zero
let drain_offset_mv = (v(xdut.xcore.d1) - v(vref))*1e3
echo "drain_offset_mv = $&drain_offset_mv"

* headroom of the vref-side mirror device, whose VSD is least at low supply
let m3_vsd = v(vdd) - v(vref)
let m3_vsdsat = abs(@m.xreplica.msky130_fd_pr__pfet_01v8[vdsat])
let m3_sat_mv = (m3_vsd - m3_vsdsat)*1e3
let m3_margin_mv = (m3_vsd - 2*m3_vsdsat)*1e3
echo "m3_sat_mv = $&m3_sat_mv"
echo "m3_margin_mv = $&m3_margin_mv"

* core start-up injector current into va: channel and drain junction, each taken in magnitude since their signs differ
let inj_channel = @m.xdut.xcore_start.xminj.msky130_fd_pr__pfet_01v8_lvt[id]
let inj_junction = @m.xdut.xcore_start.xminj.msky130_fd_pr__pfet_01v8_lvt[ibd]
let core_start_leak_na = (abs(inj_channel) + abs(inj_junction))*1e9
echo "core_start_leak_na = $&core_start_leak_na"

* source resistance at 1 hz, where the load capacitor is some 160 gohm
ac lin 1 1 1
let vref_rout_kohm = mag(v(vref))/1e3
echo "vref_rout_kohm = $&vref_rout_kohm"
.endc
.end
