Akerail offset and first-stage gain at three input levels of each pair

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
ibias vdd ibias 10u
xbias vdd 0 ibias pd pdb nbias ncas pbias pcas ntail ptail akerail_bias

* both stages, output block with the selection forced and VOUT held at the level under test
.param vlevel={vdd/2}
.param vselect={vdd}
vsel sel 0 {vselect}
vselb selb 0 {vdd-vselect}
vin vin 0 {vlevel}
vhold vout 0 {vlevel}
xstagen vdd 0 vin vout outn nbias ncas pbias pcas ntail ptail 0 vdd akerail_stage_n
xstagep vdd 0 vin vout outp nbias ncas pbias pcas ntail ptail 0 vdd akerail_stage_p
xoutput vdd 0 outn outp sel selb pd pdb nbias ncas pbias pcas vout 0 vdd akerail_output
.csparam supply={vdd}
.csparam window={window}
.csparam step={step}
.csparam centre_n1={centre_n1}
.csparam centre_n2={centre_n2}
.csparam centre_n3={centre_n3}
.csparam centre_p1={centre_p1}
.csparam centre_p2={centre_p2}
.csparam centre_p3={centre_p3}
* the levels swept in this run, counted from 0 (NMOS levels 0 to 2, PMOS levels 3 to 5)
.csparam level_from={level_from}
.csparam level_to={level_to}

.control
set wr_singlescale
set wr_vecnames
set supply = "$&supply"

* three levels in the range of each pair, outside the hysteresis, each swept about its zero
let levels = vector(6)
let levels[0] = supply / 2 + 0.15
let levels[1] = (supply / 2 + 0.15 + supply - 0.2) / 2
let levels[2] = supply - 0.2
let levels[3] = 0.2
let levels[4] = (0.2 + supply / 2 - 0.15) / 2
let levels[5] = supply / 2 - 0.15
let centres = vector(6)
let centres[0] = centre_n1
let centres[1] = centre_n2
let centres[2] = centre_n3
let centres[3] = centre_p1
let centres[4] = centre_p2
let centres[5] = centre_p3
let k = 0
foreach name loop_n1.txt loop_n2.txt loop_n3.txt loop_p1.txt loop_p2.txt loop_p3.txt
  if const.k ge const.level_from
    if const.k le const.level_to
      let level = const.levels[const.k]
      set level = "$&level"
      if const.k < 3
        alterparam vselect = $supply
      else
        alterparam vselect = 0
      end
      alterparam vlevel = $level
      reset
      let low = const.level + const.centres[const.k] - const.window
      let high = const.level + const.centres[const.k] + const.window
      set low = "$&low"
      set high = "$&high"
      let stepnow = const.step
      set step = "$&stepnow"
      dc vin $low $high $step
      let vd = v(vin) - v(vout)
      let iout = -i(vhold)
      let va = v(outn)
      let vp = v(outp)
      wrdata $name vd iout va vp
    end
  end
  let const.k = const.k + 1
end
.endc
.end
