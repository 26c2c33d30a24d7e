lanrefbias start-up from a 1 ms supply ramp
.include fixture.sp
.param extra_load=0
vsupply supply 0 dc {vdd} pwl(0 0 1m {vdd})
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias
ehref href 0 vdd 0 {1.2/vdd}

* a second consumer capacitor of 10 pF, switched in by extra_load = 1: its bottom plate
* follows vref when extra_load = 0, so it then holds no charge
xextra_cap vref extra_bottom sky130_fd_pr__cap_mim_m3_1 w=70 l=70
eextra_bottom extra_bottom 0 vref 0 {1 - extra_load}

* gear, because trapezoidal integration leaves a slowly decaying error of a few hundred na
* in the hold sources' currents after a fast edge
.options method=gear

.control
op
let vref_final = v(vref)
let iout_final = vector(4)
foreach output 0 1 2 3
  let iout_final[$output] = i(vhold$output)
end

* the final values come from the operating point, so a loop held off reads as a large error
tran 200n 1.2m uic
meas tran vref_late find v(vref) at=1.2m
let err_pct = 100*abs(vref_late - op1.vref_final)/op1.vref_final
echo "err_pct = $&err_pct"
foreach output 0 1 2 3
  meas tran iout_late find i(vhold$output) at=1.2m
  let err_pct = 100*abs(iout_late - op1.iout_final[$output])/op1.iout_final[$output]
  echo "err_pct = $&err_pct"
end
.endc
.end
