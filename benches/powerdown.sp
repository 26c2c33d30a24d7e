lanrefbias supply current and bias outputs with en low
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.save v(vref) v(en) i(vsupply) i(vhold0) i(vhold1) i(vhold2) i(vhold3)

.control
* running from the operating point, then en falls at 5 us and stays low; the figures are
* taken from the transient, because an operating point can leave a loop anywhere
alterparam en_fall=5u
alterparam en_rise=1
reset
tran 20n 60u
let idd_ua = -i(vsupply)*1e6
meas tran pd_idd_ua avg idd_ua from=50u to=60u
echo "pd_idd_ua = $&pd_idd_ua"
meas tran vref_off find v(vref) at=60u
let vref_off_mv = vref_off*1e3
echo "vref_off_mv = $&vref_off_mv"
foreach output 0 1 2 3
  meas tran iout_off find i(vhold$output) at=60u
  let pd_iout_na = iout_off*1e9
  echo "pd_iout_na = $&pd_iout_na"
end
.endc
.end
