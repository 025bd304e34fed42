Akerail quiescent supply current
.include circuit/akerail.spice
.param input_high=0

* supply, bias and input
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0
vsrc src 0 {input_high ? vdd - 1.0 : 1.0}
rsrc src vin 10k

* buffer with no load
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.control
* settle, then average over the last microsecond
tran 5n 20u 0 5n
meas tran supply_low avg i(vdd) from=19u to=20u
let current_low = -supply_low * 1e6
set current_low = "$&current_low"
alterparam input_high=1
reset
tran 5n 20u 0 5n
meas tran supply_high avg i(vdd) from=19u to=20u

* report the worse input level
let current_high = -supply_high * 1e6
let idd_ua = max($current_low, current_high)
echo "idd_low_ua = $current_low"
echo "idd_high_ua = $&current_high"
echo "idd_ua = $&idd_ua"
.endc
.end
