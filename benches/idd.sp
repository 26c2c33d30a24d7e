lanrefbias supply current after start-up
.include fixture.sp
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias
ehref href 0 vdd 0 {1.2/vdd}

* taken from a transient, since an operating point can settle a self-biased loop anywhere
.control
tran 20n 60u uic
let supply_ua = (-i(vsupply) - i(vhold0) - i(vhold1) - i(vhold2) - i(vhold3))*1e6
meas tran idd_ua avg supply_ua from=50u to=60u
echo "idd_ua = $&idd_ua"
.endc
.end
