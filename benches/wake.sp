Akerail wake-up from power-down
.include circuit/akerail.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* power-down released at 5 us
vpd pdsrc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pdsrc pd 1k
vsrc src 0 2.8
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.control
tran 5n 17u 0 5n
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let vin = v(vin)
let vout = v(vout)
let vdd = v(vdd)
wrdata wake.txt pd vin vout vdd
.endc
.end
