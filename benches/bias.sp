lanrefbias bias outputs over supply
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.control
dc vsupply 1.62 1.98 0.02
set wr_singlescale
set wr_vecnames
let supply = v(supply)
let iout0 = i(vhold0)
let iout1 = i(vhold1)
let iout2 = i(vhold2)
let iout3 = i(vhold3)
wrdata bias.txt supply iout0 iout1 iout2 iout3
.endc
.end
