ptat reference loop gain testbench
.include ../spice/ptat_ref.sp
.include ../spice/startup_ref.sp

vsup vs 0 dc {vdd}
rsup vs vdd 1

* the loop is broken at the amplifier output
xamp vdd 0 na nb nt pgx ptat_ref_amp
vprobe pg pgx dc 0 ac 0
iprobe 0 pg dc 0 ac 0
xcell vdd 0 pg na nb nt iota isu iout0 iout1 iout2 iout3 ptat_ref_cell
xsu vdd 0 pg na startup_ref

* consumers
vh0 iout0 0 1.2
vh1 iout1 0 1.2
vh2 iout2 0 1.2
vh3 iout3 0 1.2
xnota iota iota 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsu isu isu 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* tian probe, voltage then current injection
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let ip11 = ac1.i(vprobe)
let ip12 = ac2.i(vprobe)
let vp11 = ac1.v(pg)
let vp12 = ac2.v(pg)
let loop = -1/(1 - 1/(2*(ip11*vp12 - vp11*ip12) + vp11 + ip12))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let loop_dc_db = loop_db[0]
let loop_dc_deg = loop_deg[0]
echo "ptat_loop_dc_db = $&loop_dc_db"
echo "ptat_loop_dc_deg = $&loop_dc_deg"
meas ac ugf when loop_db = 0 fall = 1
meas ac phase_ugf find loop_deg at = ugf
let ptat_ugf_khz = ugf/1e3
let ptat_pm_deg = 180 + phase_ugf
echo "ptat_ugf_khz = $&ptat_ugf_khz"
echo "ptat_pm_deg = $&ptat_pm_deg"
.endc
.end
