Akerail slew rate
.include circuit/akerail.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0

* step 0.5 V to 2.8 V and back
vsrc src 0 pwl(0 0.5 4u 0.5 4.01u 2.8 12u 2.8 12.01u 0.5 20u 0.5)
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.control
tran 5n 20u 0 5n
set wr_singlescale
set wr_vecnames
let vsrc = v(src)
let vout = v(vout)
wrdata slew.txt vsrc vout
.endc
.end
