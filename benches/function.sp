Akerail gray-level sequence
.include circuit/akerail.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0

* eight 5 us gray levels across GREF and out to 0.2 V and VDD-0.2 V
.param l0={vdd/2-0.5} l1=0.2 l2={0.62*vdd} l3={0.45*vdd} l4={vdd-0.2}
.param l5={0.3*vdd} l6={0.55*vdd} l7=0.2 l8={0.8*vdd}
vsrc src 0 pwl(0 {l0} 3u {l0} 3.01u {l1} 8u {l1} 8.01u {l2} 13u {l2} 13.01u {l3}
+ 18u {l3} 18.01u {l4} 23u {l4} 23.01u {l5} 28u {l5} 28.01u {l6}
+ 33u {l6} 33.01u {l7} 38u {l7} 38.01u {l8} 43u {l8})
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.control
tran 5n 43u 0 5n
set wr_singlescale
set wr_vecnames
let vsrc = v(src)
let vin = v(vin)
let vout = v(vout)
wrdata function.txt vsrc vin vout
.endc
.end
