Akerail start-up from a supply ramp
.include circuit/akerail.spice
.param pol=0

* supply ramp from 0 V in 10 us with power-down low
* The polarity latch is never opened here, so it must power up with CHOP low.
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 0
vpol pol 0 0
emid mid 0 vdd 0 0.5

* buffer at 0.3 VDD
ibias_low vdd ibias_low 10u
elow src_low 0 vdd 0 0.3
rsrc_low src_low vin_low 10k
rload_low vout_low mid 2k
cload_low vout_low 0 100p
xdut_low vdd 0 ibias_low pd vin_low vout_low vout_low pol akerail

* buffer at 0.7 VDD
ibias_high vdd ibias_high 10u
ehigh src_high 0 vdd 0 0.7
rsrc_high src_high vin_high 10k
rload_high vout_high mid 2k
cload_high vout_high 0 100p
xdut_high vdd 0 ibias_high pd vin_high vout_high vout_high pol akerail

.csparam polarity={pol}
.csparam supply={vdd}

.control
* at most 20 ns a step: at tt on the blocks the error was 0.028484 mV, as with 5 ns steps
tran 5n 20u 0 20n uic
let diff_low = v(vout_low) - v(vin_low)
let diff_high = v(vout_high) - v(vin_high)
meas tran error_low find diff_low at=20u
meas tran error_high find diff_high at=20u

* check that both latches powered up with CHOP low
meas tran chop_low find v(xdut_low.chop) at=20u
meas tran chop_high find v(xdut_high.chop) at=20u
let latch_low = chop_low gt supply / 2
let latch_high = chop_high gt supply / 2
echo "latch = $&latch_low"
echo "latch = $&latch_high"
if latch_low + latch_high + polarity > 0.5
  echo "error: polarity latches hold $&latch_low and $&latch_high after power-up, pol = $&polarity"
else
  let error_mv = max(abs(error_low), abs(error_high)) * 1000
  echo "error_mv = $&error_mv"
end
.endc
.end
