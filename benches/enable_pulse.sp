lanrefbias restart after a 1 us low pulse on en
.include fixture.sp
.param extra_load=0
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

* a second consumer capacitor of 10 pF, switched in by extra_load = 1: its bottom plate
* follows vref when extra_load = 0, so it then holds no charge
xextra_cap vref extra_bottom sky130_fd_pr__cap_mim_m3_1 w=70 l=70
eextra_bottom extra_bottom 0 vref 0 {1 - extra_load}

* gear, because trapezoidal integration leaves a slowly decaying error of a few hundred na
* in the hold sources' currents after a fast edge
.options method=gear

.save v(vref) v(en) i(vhold0) i(vhold1) i(vhold2) i(vhold3)

.control
op
let vref_final = v(vref)
let iout_final = vector(4)
foreach output 0 1 2 3
  let iout_final[$output] = i(vhold$output)
end

* running from the operating point, en low from 10 us to 11 us, judged 20 us after it returns
alterparam en_fall=10u
alterparam en_rise=11u
reset
tran 20n 31u
meas tran vref_low min v(vref) from=10u to=12u
echo "vref_low_v = $&vref_low"
meas tran vref_late find v(vref) at=31u
let err_pct = 100*abs(vref_late - op1.vref_final)/op1.vref_final
echo "err_pct = $&err_pct"
foreach output 0 1 2 3
  meas tran iout_late find i(vhold$output) at=31u
  let err_pct = 100*abs(iout_late - op1.iout_final[$output])/op1.iout_final[$output]
  echo "err_pct = $&err_pct"
end
.endc
.end
