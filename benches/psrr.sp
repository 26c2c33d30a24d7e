lanrefbias supply rejection at vref
.include fixture.sp
vsupply supply 0 dc {vdd} ac 1
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.control
ac dec 10 1 1meg
set wr_singlescale
set wr_vecnames
let gain = mag(v(vref))
wrdata psrr.txt gain
.endc
.end
