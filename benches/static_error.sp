Akerail static error
.include circuit/akerail.spice

* supply, bias and input
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0
vsrc src 0 0.2
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

* start the comparator low, as VIN = 0.2 V selects the PMOS pair
.nodeset v(xdut.sel)=0 v(xdut.selb)={vdd} v(xdut.xdetector.out)=0
+ v(xdut.xdetector.vint)={vdd} v(xdut.xdetector.reft)={vdd-0.8} v(vout)=0.2

.control
* find the sweep end from the supply
op
let top = v(vdd) - 0.2
set top = "$&top"

* sweep up, then down from the other branch of the detector
set wr_singlescale
set wr_vecnames
dc vsrc 0.2 $top 0.01
wrdata static_up.txt v(vin) v(vout)
let error_up = vecmax(abs(v(vout) - v(vin))) * 1000
set error_up = "$&error_up"
dc vsrc $top 0.2 -0.01
wrdata static_down.txt v(vin) v(vout)
let error_down = vecmax(abs(v(vout) - v(vin))) * 1000

let error_mv = max($error_up, error_down)
echo "error_up_mv = $error_up"
echo "error_down_mv = $&error_down"
echo "error_mv = $&error_mv"
.endc
.end
