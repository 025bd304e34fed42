Akerail level detector thresholds and delay

* supply and bias for two copies of the detector
vdd vdd 0 {vdd}
vpd pd 0 0
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u
xbias1 vdd 0 ibias1 pd pdb1 nbias1 ncas1 pbias1 pcas1 ntail1 ptail1 akerail_bias
xbias2 vdd 0 ibias2 pd pdb2 nbias2 ncas2 pbias2 pcas2 ntail2 ptail2 akerail_bias

* swept input through the bench source resistance
vsweep src1 0 {vdd/2}
rsrc1 src1 vin1 10k
xdet1 vdd 0 vin1 pd pdb1 ntail1 sel1 selb1 akerail_detector

* input step through GREF, 0.2 V either side
vstep src2 0 pwl(0 {vdd/2-0.2} 2u {vdd/2-0.2} 2.01u {vdd/2+0.2})
rsrc2 src2 vin2 10k
xdet2 vdd 0 vin2 pd pdb2 ntail2 sel2 selb2 akerail_detector

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
let low = supply / 2 - 0.3
let high = supply / 2 + 0.3
set low = "$&low"
set high = "$&high"

* sweep up, then down from the other state
dc vsweep $low $high 1m
let vin = v(vin1)
let sel = v(sel1)
wrdata detector_rising.txt vin sel
dc vsweep $high $low -1m
let vin = v(vin1)
let sel = v(sel1)
wrdata detector_falling.txt vin sel

* step response
tran 2n 2.6u 0 2n
let vin = v(vin2)
let sel = v(sel2)
wrdata detector_step.txt vin sel
.endc
.end
