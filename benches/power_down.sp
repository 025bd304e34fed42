Akerail power-down current
.include circuit/akerail.spice
.param pol=0

* supply, bias off and power-down asserted
vdd vdd 0 {vdd}
ibias vdd ibias 0
vpd pd 0 {vdd}
vpol pol 0 {pol*vdd}
vsrc src 0 {vdd/2}
rsrc src vin 10k

* ladder load to mid-supply, not counted in the supply current
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout pol akerail

.csparam polarity={pol}
.csparam supply={vdd}

.control
* at most 20 ns a step, as in the other transient decks
tran 5n 10u 0 20n
meas tran supply_current avg i(vdd) from=9u to=10u

* check the polarity latch, transparent in power-down
meas tran chop avg v(xdut.chop) from=9u to=10u
let latch = chop gt supply / 2
echo "latch = $&latch"
if abs(latch - polarity) > 0.5
  echo "error: polarity latch holds $&latch with pol = $&polarity"
else
  let ipd_na = -supply_current * 1e9
  echo "ipd_na = $&ipd_na"
end
.endc
.end
