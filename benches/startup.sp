lanrefbias start-up from a 10 us supply ramp
.include fixture.sp
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

* the holds follow the supply, so that no output is back-driven while vdd is low
ehref href 0 vdd 0 {1.2/vdd}

* gear, because trapezoidal integration leaves a slowly decaying error of a few hundred na
* in the hold sources' currents after a fast edge
.options method=gear

.save v(vdd) v(vref) i(vsupply) i(vhold0) i(vhold1) i(vhold2) i(vhold3)

.control
op
let vref_final = v(vref)
let iout_final = vector(4)
foreach output 0 1 2 3
  let iout_final[$output] = i(vhold$output)
end

* final values come from the operating point above, so a held wrong state reads as a large error
tran 20n 30u uic
set wr_singlescale
set wr_vecnames
let iout0 = i(vhold0)
wrdata startup.txt v(vdd) v(vref) iout0
let idd_ua = -i(vsupply)*1e6
meas tran idd_min_ua min idd_ua from=0.5u to=10u
meas tran vref_late find v(vref) at=30u
let vref_err_pct = 100*abs(vref_late - op1.vref_final)/op1.vref_final
echo "vref_err_pct = $&vref_err_pct"
foreach output 0 1 2 3
  meas tran iout_late find i(vhold$output) at=30u
  let iout_err_pct = 100*abs(iout_late - op1.iout_final[$output])/op1.iout_final[$output]
  echo "iout_err_pct = $&iout_err_pct"
end
echo "idd_min_ua = $&idd_min_ua"
.endc
.end
