lanrefbias bias outputs over their held voltage
.include fixture.sp
vsupply supply 0 {vdd}
vhref href 0 1.2
xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias

.control
op
let iout_op = vector(4)
foreach output 0 1 2 3
  let iout_op[$output] = i(vhold$output)
end
if vecmin(iout_op) < 1e-6
  echo "reference not running at the operating point"
  quit 1
end

* each output alone from 0 V to 1.3 V in 50 mV steps, the others held at 1.2 V. the hold
* source sits on href, so its own value is the held voltage less 1.2 V. the step is coarse
* because every point needs gmin stepping in the OTA
foreach output 0 1 2 3
  dc vhold$output -1.2 0.1 50m
  let held = v(iout$output)
  let held_span = vecmax(held) - vecmin(held)
  if length(held) <> 27
    echo "sweep of iout$output stopped early"
    quit 1
  end

  * a sweep that failed to start leaves the last plot current, where this output sits at 1.2 V
  if held_span < 1.29
    echo "sweep of iout$output did not move it"
    quit 1
  end
  let deviation_pct = 100*abs(i(vhold$output) - op1.iout_op[$output])/op1.iout_op[$output]

  * largest deviation from 0.4 V to 1.3 V
  let compliance_pct = vecmax(deviation_pct*(held gt 0.3999))
  echo "compliance_pct = $&compliance_pct"

  * lowest held voltage with every point from there up to 1.2 V within 3 %, refined in 5 mV
  * steps across the coarse step where the output leaves 3 %
  let outside = (deviation_pct gt 3)*(held lt 1.1999)
  let highest_outside = vecmax(outside*(held + 1)) - 1
  if highest_outside < 0
    let compliance_low_v = held[0]
  else
    let fine_start = highest_outside - 1.2
    let fine_stop = fine_start + 0.05
    dc vhold$output $&fine_start $&fine_stop 5m
    let fine_held = v(iout$output)
    if length(fine_held) <> 11
      echo "fine sweep of iout$output stopped early"
      quit 1
    end
    let fine_deviation_pct = 100*abs(i(vhold$output) - op1.iout_op[$output])/op1.iout_op[$output]
    let compliance_low_v = vecmax((fine_deviation_pct gt 3)*(fine_held + 1)) - 1 + 0.005
  end
  echo "compliance_low_v = $&compliance_low_v"
end
.endc
.end
