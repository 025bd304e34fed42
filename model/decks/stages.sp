Akerail input stage transconductance, current limits and bandwidth

* supply and a bias block for each stage
vdd vdd 0 {vdd}
vpd pd 0 0
ibiasn vdd ibiasn 10u
ibiasp vdd ibiasp 10u
xbiasn vdd 0 ibiasn pd pdbn nbiasn ncasn pbiasn pcasn ntailn ptailn akerail_bias
xbiasp vdd 0 ibiasp pd pdbp nbiasp ncasp pbiasp pcasp ntailp ptailp akerail_bias

* each stage at its own input level, output held at the quiescent level of node A
vfbn fbn 0 {vcm_n}
vinn inn 0 dc {vcm_n} ac 1
xstagen vdd 0 inn fbn outn nbiasn ncasn pbiasn pcasn ntailn ptailn 0 vdd akerail_stage_n
vholdn outn 0 {vquiet}
vfbp fbp 0 {vcm_p}
vinp inp 0 dc {vcm_p} ac 1
xstagep vdd 0 inp fbp outp nbiasp ncasp pbiasp pcasp ntailp ptailp 0 vdd akerail_stage_p
vholdp outp 0 {vquiet}

.csparam centre_n={vcm_n}
.csparam centre_p={vcm_p}

.control
set wr_singlescale
set wr_vecnames

* sweep each differential input 0.6 V either way
let low = centre_n - 0.6
let high = centre_n + 0.6
set low = "$&low"
set high = "$&high"
dc vinn $low $high 1m
let vd = v(inn) - v(fbn)
let iout = i(vholdn)
wrdata stage_n_dc.txt vd iout
let low = centre_p - 0.6
let high = centre_p + 0.6
set low = "$&low"
set high = "$&high"
dc vinp $low $high 1m
let vd = v(inp) - v(fbp)
let iout = i(vholdp)
wrdata stage_p_dc.txt vd iout

* transconductance against frequency
ac dec 20 1k 1g
let gm_n = abs(i(vholdn))
let gm_p = abs(i(vholdp))
wrdata stage_ac.txt gm_n gm_p
.endc
.end
