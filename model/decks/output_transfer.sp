Akerail output stage transfer into the ladder load

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
vmid mid 0 {vdd/2}
vsel sel 0 {vdd}
vselb selb 0 0
ibias vdd ibias 10u
xbias vdd 0 ibias pd pdb nbias ncas pbias pcas ntail ptail akerail_bias

* node A driven through OUTN, ladder load to mid-supply
vdrive outn 0 {vdd/2}
xoutput vdd 0 outn outp sel selb pd pdb nbias ncas pbias pcas vout 0 vdd akerail_output
rload vout mid 2k

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
let top = supply
set top = "$&top"

* sweep node A across the supply
dc vdrive 0 $top 1m
let va = v(outn)
let vout = v(vout)
wrdata output_transfer.txt va vout
.endc
.end
