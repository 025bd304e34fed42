Akerail quiescent supply current
.include circuit/akerail.spice
.param input_high=0 pol=0

* supply and bias, power-down released at 2 us
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vpol pol 0 {pol*vdd}
vsrc src 0 {input_high ? vdd - 1.0 : 1.0}
rsrc src vin 10k

* buffer with no load
xdut vdd 0 ibias pd vin vout vout pol akerail

.csparam polarity={pol}
.csparam supply={vdd}

.control
* settle, then average over the last microsecond
* at most 20 ns a step: at tt on the blocks the current was 436.879 uA, as with 5 ns steps
tran 5n 20u 0 20n
meas tran supply_low avg i(vdd) from=19u to=20u
meas tran chop_low avg v(xdut.chop) from=19u to=20u
let current_low = -supply_low * 1e6
set current_low = "$&current_low"
let latch_low = chop_low gt supply / 2
set latch_low = "$&latch_low"
alterparam input_high=1
reset
tran 5n 20u 0 20n
meas tran supply_high avg i(vdd) from=19u to=20u
meas tran chop_high avg v(xdut.chop) from=19u to=20u
let latch_high = chop_high gt supply / 2

* check the polarity latch, then report the worse input level
echo "latch = $latch_low"
echo "latch = $&latch_high"
if abs($latch_low - polarity) + abs(latch_high - polarity) > 0.5
  echo "error: polarity latch holds $latch_low and $&latch_high with pol = $&polarity"
else
  let current_high = -supply_high * 1e6
  let idd_ua = max($current_low, current_high)
  echo "idd_low_ua = $current_low"
  echo "idd_high_ua = $&current_high"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
