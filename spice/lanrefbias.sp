.subckt lanrefbias vdd vss en vref iout0 iout1 iout2 iout3
xreference vdd vss en pg na iota isu iout0 iout1 iout2 iout3 ptat_ref
xreference_start vdd vss en pg startup_ref
xamplifier vdd vss vb va vg iota ota
xcore vdd vss vg va vb vref bgr_core
xcore_start vdd vss en isu na vg va vb vref startup_core
.ends lanrefbias
