lanrefbias vref and bias outputs at the operating point
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 vref iout0 iout1 iout2 iout3 lanrefbias

.control
op
let vref_v = v(vref)
echo "vref = $&vref_v"
foreach output 0 1 2 3
  let iout_ua = i(vhold$output)*1e6
  echo "iout_ua = $&iout_ua"
end
.endc
.end
