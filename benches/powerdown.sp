lanrefbias supply current and bias outputs with en low
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.save v(vref) v(en) i(vsupply) i(vhold0) i(vhold1) i(vhold2) i(vhold3)

* gear, because trapezoidal integration leaves a slowly decaying error of some 0.2 to 0.5 ua
* in the hold sources' currents once the outputs stop
.options method=gear

.control
* running from the operating point, then en falls at 5 us and stays low; the figures are
* taken from the transient, because an operating point can leave a loop anywhere
* the unbiased ota and the start-up sink's floating nodes relax by leakage, so the supply
* current falls from 0.2 ua 50 us after en to a few na after a millisecond or two
alterparam en_fall=5u
alterparam en_rise=1
reset
tran 20n 2m 0 1u
let idd_ua = -i(vsupply)*1e6
meas tran pd_idd_ua avg idd_ua from=1.9m to=2m
echo "pd_idd_ua = $&pd_idd_ua"
meas tran vref_off find v(vref) at=2m
let vref_off_mv = vref_off*1e3
echo "vref_off_mv = $&vref_off_mv"
foreach output 0 1 2 3
  meas tran iout_off avg i(vhold$output) from=1.9m to=2m
  let pd_iout_na = abs(iout_off)*1e9
  echo "pd_iout_na = $&pd_iout_na"
end
.endc
.end
