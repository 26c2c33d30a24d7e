bandgap core alone, its loop closed by the testbench
.include ../spice/bgr_core.sp

vsupply vsup 0 {vdd}
rsupply vsup vdd 1
xdut vdd 0 vg va vb vref bgr_core

* loop closure: a high-gain amplifier of the bench in place of the ota, with
* the ota's output resistance; the core's own compensation sets the pole
eloop drive mid vb va 1e4
vmid mid 0 0.8
rloop drive vg 10meg
.nodeset v(vg)=0.7 v(va)=0.7 v(vb)=0.7 v(vref)=1.2

.control
op
* the three mirror branches share the supply current
let icore = -i(vsupply) / 3
let offset = v(vb) - v(va)
if abs(offset) > 1e-3
  echo "loop not closed: vb - va = $&offset"
  quit 1
end
let current_ua = icore * 1e6
let vref_v = v(vref)
echo "core_current_ua = $&current_ua"
echo "core_vref = $&vref_v"
.endc
.end
