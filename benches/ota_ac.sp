ota open-loop gain, noise and offset
.include ../spice/ota.sp
.param vout=0.55

vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ibias vdd bias 5u
xdut vdd 0 inp inn out bias ota
cload out vdd 50p
cpar out 0 1.5p

* inputs at the vbe of one diode-connected pnp fed 10 uA
ipnp vdd vbe 10u
xq 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
* keeps the pnp noise out of the ota figure
cquiet vbe 0 1
vinn inn vbe 0

* servo: holds out at vout at dc and is open above a few mHz
* unity gain bounds its correction by the output's swing, so the operating point cannot settle
* where the pair is driven hundreds of volts off and the model's current folds back
eservo err 0 vset out 1
vset vset 0 {vout}
rservo err hold 1
cservo hold 0 1e9
vin inp ins dc 0 ac 1
esum ins vbe hold 0 1

.control
op
let offset = (v(inp) - v(inn))*1000
let vo = v(out)

ac dec 50 1 100meg
let gain = db(v(out))
let gain_db = gain[0]
meas ac ugf when vdb(out)=0
let phase = 180/pi*cph(v(out))
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf
let mag1 = abs(v(xdut.d1))
let mirror_ref = mag1[0]/sqrt(2)
meas ac fmirror when mag1=mirror_ref fall=1
let ugf_khz = ugf/1000
let mirror_mhz = fmirror/1e6

noise v(out) vin lin 1 10k 10k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9

echo "ota_gain_db = $&ac1.gain_db"
echo "ota_ugf_khz = $&ac1.ugf_khz"
echo "ota_pm_deg = $&ac1.pm"
echo "ota_mirror_pole_mhz = $&ac1.mirror_mhz"
echo "ota_vn_10k_nv = $&noise1.vn_nv"
echo "ota_offset_mv = $&op1.offset"
.endc
.end
