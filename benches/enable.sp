lanrefbias start-up from a rise of en with the supply steady
.include fixture.sp
.param extra_load=0
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias
ehref href 0 vdd 0 {1.2/vdd}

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

* the supply ramps in 10 us with en low, en rises at 2 ms, judged 20 us later
* en stays low as long as in the powerdown bench, because the ota's unbiased nodes drift for
* about a millisecond, and the charge they gather sets how far en's rise kicks va and vb
set rise = 2e-3
set judged = 2.02e-3
alterparam en_fall=0
alterparam en_rise=$rise
reset
tran 20n $judged 0 1u uic
meas tran vref_before find v(vref) at=$rise
let vref_before_mv = vref_before*1e3
echo "vref_before_mv = $&vref_before_mv"
meas tran vref_late find v(vref) at=$judged
let err_pct = 100*abs(vref_late - op1.vref_final)/op1.vref_final
echo "err_pct = $&err_pct"
foreach output 0 1 2 3
  meas tran iout_late find i(vhold$output) at=$judged
  let err_pct = 100*abs(iout_late - op1.iout_final[$output])/op1.iout_final[$output]
  echo "err_pct = $&err_pct"
end

* start-up time, from en's rise to the last time point outside 1 % of the final value
let outside = abs(v(vref) - op1.vref_final) gt 0.01*op1.vref_final
let settle_us = (vecmax(time*outside) - $rise)*1e6
echo "vref_settle_us = $&settle_us"
foreach output 0 1 2 3
  let outside = abs(i(vhold$output) - op1.iout_final[$output]) gt 0.01*abs(op1.iout_final[$output])
  let settle_us = (vecmax(time*outside) - $rise)*1e6
  echo "iout_settle_us = $&settle_us"
end
.endc
.end
