Akerail polarity change and hold
.include circuit/akerail.spice

* supply and bias, power-down at the start with POL low
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 10u 0 10.01u {vdd} 11u {vdd} 11.01u 0
+ 20u 0 20.01u {vdd} 21u {vdd} 21.01u 0)

* POL rises and falls while PD is low, taken at the next power-down
vpol pol 0 pwl(0 0 7u 0 7.01u {vdd} 17u {vdd} 17.01u 0)

* input at 2.8 V, then 0.4 V from the second power-down
vsrc src 0 pwl(0 2.8 20.2u 2.8 20.21u 0.4)
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout pol akerail

.control
* at most 20 ns a step, as in the other transient decks
tran 5n 30u 0 20n
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let pol = v(pol)
let vin = v(vin)
let vout = v(vout)
let vdd = v(vdd)
let chop = v(xdut.chop)
wrdata polarity.txt pd pol vin vout vdd chop
.endc
.end
