lanrefbias vref of one mismatch sample
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.control
op
let vref_mv = v(vref)*1e3
echo "vref_mv = $&vref_mv"
foreach output 0 1 2 3
  let iout_ua = i(vhold$output)*1e6
  echo "iout{$output}_ua = $&iout_ua"
end
.endc
.end
