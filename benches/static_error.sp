Akerail static error
.include circuit/akerail.spice
.param pol=0

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0
vpol pol 0 {pol*vdd}

* input from VDD-0.2 V down to 0.2 V and back up, in one sweep of vsweep
* One sweep needs one operating point. Before the comparator's mend (doc/failures.rst, "No
* operating point in a plain deck") the one at 0.2 V converged at no corner.
vsweep sweep 0 0
bsrc src 0 v = 0.2 + abs(v(sweep))
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
xdut vdd 0 ibias pd vin vout vout pol akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

* start the comparator high, as VIN = VDD-0.2 V selects the NMOS pair
.nodeset v(xdut.sel)={vdd} v(xdut.selb)=0 v(xdut.xdetector.out)={vdd} v(vout)={vdd-0.2}

* set the polarity latch from pol, as PD never opens it here
* A nodeset alone does not outlast ngspice's gmin stepping, which loads every node with up
* to 1 mS to ground and leaves the latch at CHOP low, so each storage node is also tied to
* its level through 100 Ohm. Once the latch holds, a tie carries only its node's leakage; a
* latch that did not hold would draw milliamperes, and the deck then gives no figure.
.nodeset v(xdut.xpolarity.d)={pol*vdd} v(xdut.xpolarity.df)={pol*vdd}
+ v(xdut.xpolarity.db)={(1-pol)*vdd} v(xdut.chop)={pol*vdd} v(xdut.chopb)={(1-pol)*vdd}
vtie_d tie_d 0 {pol*vdd}
rtie_d xdut.xpolarity.d tie_d 100
vtie_db tie_db 0 {(1-pol)*vdd}
rtie_db xdut.xpolarity.db tie_db 100

.csparam polarity={pol}
.csparam span={vdd-0.4}

.control
* sweep down and back up in 10 mV steps
let start = -span
let stop = span
set start = "$&start"
set stop = "$&stop"
dc vsweep $start $stop 0.01
let supply = v(vdd)[0]
set supply = "$&supply"
let latch_low = vecmin(v(xdut.chop) gt $supply / 2)
let latch_high = vecmax(v(xdut.chop) gt $supply / 2)

* split the sweep at its turning point, each direction with VIN as its scale
let last = length(v(vin)) - 1
let turn = floor(last / 2)
let vin_down = v(vin)[0,turn]
let vout_down = v(vout)[0,turn]
let vin_up = v(vin)[turn,last]
let vout_up = v(vout)[turn,last]
let error_down = vecmax(abs(vout_down - vin_down)) * 1000
let error_up = vecmax(abs(vout_up - vin_up)) * 1000
set wr_singlescale
set wr_vecnames
let vin = vin_down
let vout = vout_down
setscale vin
wrdata static_down.txt vin vout
let vin = vin_up
let vout = vout_up
setscale vin
wrdata static_up.txt vin vout

* report only where the latch held pol through the whole sweep
echo "latch = $&latch_low"
echo "latch = $&latch_high"
let tie_na = max(vecmax(abs(i(vtie_d))), vecmax(abs(i(vtie_db)))) * 1e9
echo "tie_na = $&tie_na"
if abs(latch_low - polarity) + abs(latch_high - polarity) + (tie_na gt 10) > 0.5
  echo "error: polarity latch holds $&latch_low to $&latch_high with pol = $&polarity, ties $&tie_na nA"
else
  let error_mv = max(error_up, error_down)
  echo "error_up_mv = $&error_up"
  echo "error_down_mv = $&error_down"
  echo "error_mv = $&error_mv"
end
.endc
.end
