lanrefbias loop gains of the core loop and the reference loop
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2

* the top level's wiring, with an injection probe in each loop: in the core loop between
* the OTA output and vg, in the reference loop between its amplifier and pg
xreference_amp vdd 0 na nb nt pg_drive ptat_ref_amp
vpg_probe pg_drive pg dc 0 ac 0
ipg_probe 0 pg dc 0 ac 0
xreference_cell vdd 0 pg na nb nt vc iota isu iout0 iout1 iout2 iout3 ptat_ref_cell
xreference_start vdd 0 en pg startup_ref
xamplifier vdd 0 vb va vg_drive iota ota
vvg_probe vg_drive vg dc 0 ac 0
ivg_probe 0 vg dc 0 ac 0
xcore vdd 0 vg va vb vref bgr_core
xcore_start vdd 0 en isu na vg va vb vref startup_core

.control
* Middlebrook's injections at each break: Tv = -v(drive)/v(load) with the series source,
* Ti = -i(source)/(1 + i(source)) with the shunt one, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vvg_probe acmag = 1
ac dec 20 1 100meg
let tv = -v(vg_drive)/v(vg)
alter vvg_probe acmag = 0
alter ivg_probe acmag = 1
ac dec 20 1 100meg
let ti = -i(vvg_probe)/(1 + i(vvg_probe))
let core_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter ivg_probe acmag = 0

alter vpg_probe acmag = 1
ac dec 20 1 100meg
let tv = -v(pg_drive)/v(pg)
alter vpg_probe acmag = 0
alter ipg_probe acmag = 1
ac dec 20 1 100meg
let ti = -i(vpg_probe)/(1 + i(vpg_probe))
let reference_gain = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

* phase margin where each loop gain crosses unity; a loop that never crosses fails the run
foreach loop ac2.core_gain ac4.reference_gain
  setplot ac2
  let gain_db = db({$loop})
  let phase_deg = 180/pi*cph({$loop})
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at_crossing find phase_deg at=crossing
  let pm_deg = 180 + phase_at_crossing
  let dc_gain_db = gain_db[0]
  let crossing_khz = crossing/1e3
  echo "pm_deg = $&pm_deg"
  echo "loop_gain_db = $&dc_gain_db"
  echo "crossing_khz = $&crossing_khz"
end
.endc
.end
