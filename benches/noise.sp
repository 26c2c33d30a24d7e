lanrefbias noise density at vref
.include fixture.sp
vsupply supply 0 dc {vdd} ac 1
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.control
noise v(vref) vsupply dec 10 1 100k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
