Akerail bias wake-up

* blocks woken by PD at 1 us, stage outputs and VOUT held so that only the bias settles
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vsel sel 0 {vdd}
vselb selb 0 0
vin vin 0 {vdd/2}
vhold vout 0 {vdd/2}
vouta outn 0 {vquiet}
voutb outp 0 {vquiet}
xbias vdd 0 ibias pd pdb nbias ncas pbias pcas ntail ptail akerail_bias
xstagen vdd 0 vin vout outn nbias ncas pbias pcas ntail ptail 0 vdd akerail_stage_n
xstagep vdd 0 vin vout outp nbias ncas pbias pcas ntail ptail 0 vdd akerail_stage_p
xoutput vdd 0 outn outp sel selb pd pdb nbias ncas pbias pcas vout 0 vdd akerail_output
.control
set wr_singlescale
set wr_vecnames
tran 10n 3u 0 10n
let idd = -i(vdd)
wrdata wake_bias.txt idd
.endc
.end
