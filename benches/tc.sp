lanrefbias vref and bias outputs over temperature
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
let vref = v(vref)
let iout0 = i(vhold0)
let iout1 = i(vhold1)
let iout2 = i(vhold2)
let iout3 = i(vhold3)
wrdata tc.txt vref iout0 iout1 iout2 iout3
.endc
.end
