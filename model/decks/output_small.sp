Akerail output stage conductance and capacitances at the quiescent point

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
vmid mid 0 {vdd/2}
vsel sel 0 {vdd}
vselb selb 0 0
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u
xbias1 vdd 0 ibias1 pd pdb1 nbias1 ncas1 pbias1 pcas1 ntail1 ptail1 akerail_bias
xbias2 vdd 0 ibias2 pd pdb2 nbias2 ncas2 pbias2 pcas2 ntail2 ptail2 akerail_bias

* node A held at its quiescent level, VOUT driven, for the output conductance and the Miller capacitance
vdrive1 outn1 0 {vquiet}
xoutput1 vdd 0 outn1 outp1 sel selb pd pdb1 nbias1 ncas1 pbias1 pcas1 vout1 0 vdd akerail_output
vhold1 vout1 0 dc {vdd/2} ac 1

* node A driven in AC with VOUT held, for the capacitance at A
vdrive2 outn2 0 dc {vquiet} ac 1
xoutput2 vdd 0 outn2 outp2 sel selb pd pdb2 nbias2 ncas2 pbias2 pcas2 vout2 0 vdd akerail_output
vhold2 vout2 0 {vdd/2}

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* sweep VOUT about mid-supply
let low = supply / 2 - 0.1
let high = supply / 2 + 0.1
set low = "$&low"
set high = "$&high"
dc vhold1 $low $high 2m
let vforce = v(vout1)
let iout = -i(vhold1)
wrdata output_conductance.txt vforce iout

* capacitances at low frequency
ac dec 10 10k 100k
let cmiller_current = imag(i(vdrive1))
let cnode_current = -imag(i(vdrive2))
wrdata output_capacitance.txt cmiller_current cnode_current
.endc
.end
