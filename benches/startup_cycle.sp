lanrefbias recovery from a supply dip
.include fixture.sp
.param extra_load=0 dip=0 fall=1u off=100u
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} 80u {vdd} {80u + fall} {dip} {80u + fall + off} {dip} {90u + fall + off} {vdd})
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias
ehref href 0 vdd 0 {1.2/vdd}

* a second consumer capacitor of 10 pF, switched in by extra_load = 1: its bottom plate
* follows vref when extra_load = 0, so it then holds no charge
xextra_cap vref extra_bottom sky130_fd_pr__cap_mim_m3_1 w=70 l=70
eextra_bottom extra_bottom 0 vref 0 {1 - extra_load}

* gear, because trapezoidal integration leaves a slowly decaying error of a few hundred na
* in the hold sources' currents after a fast edge
.options method=gear

* event times for the control block; the late values are the transient's last sample,
* because a measure at its stop time can fall just outside it once the time is computed
.csparam dip_end={80u + fall + off}
.csparam judged={110u + fall + off}

.control
op
let vref_final = v(vref)
let iout_final = vector(4)
foreach output 0 1 2 3
  let iout_final[$output] = i(vhold$output)
end

* up for 70 us, down to the dip level in fall and held for off, back in 10 us, judged 20 us later
tran 20n $&judged uic
meas tran vref_before find v(vref) at=80u
let before_err_pct = 100*abs(vref_before - op1.vref_final)/op1.vref_final
echo "before_err_pct = $&before_err_pct"
meas tran vref_dip find v(vref) at=$&dip_end
echo "vref_dip_v = $&vref_dip"
let last = length(time) - 1
let vref_late = v(vref)[last]
echo "vref_late_v = $&vref_late"
let err_pct = 100*abs(vref_late - op1.vref_final)/op1.vref_final
echo "err_pct = $&err_pct"
foreach output 0 1 2 3
  let iout_late = i(vhold$output)[last]
  let err_pct = 100*abs(iout_late - op1.iout_final[$output])/op1.iout_final[$output]
  echo "err_pct = $&err_pct"
end
.endc
.end
