Akerail slew rate
.include circuit/akerail.spice
.param pol=0

* supply and bias, power-down released at 2 us
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vpol pol 0 {pol*vdd}

* step 0.5 V to 2.8 V and back
vsrc src 0 pwl(0 0.5 8u 0.5 8.01u 2.8 16u 2.8 16.01u 0.5 24u 0.5)
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout pol akerail

.csparam polarity={pol}
.csparam supply={vdd}

.control
* at most 20 ns a step: at tt on the blocks the rates were 2.3717 and 2.1032 V/us, where
* 5 ns steps gave 2.3716 and 2.1034 V/us, in a fifth of the time
tran 5n 24u 0 20n

* check the polarity latch before writing the waveforms
meas tran chop avg v(xdut.chop) from=23u to=24u
let latch = chop gt supply / 2
echo "latch = $&latch"
if abs(latch - polarity) > 0.5
  echo "error: polarity latch holds $&latch with pol = $&polarity"
else
  set wr_singlescale
  set wr_vecnames
  let vsrc = v(src)
  let vout = v(vout)
  wrdata slew.txt vsrc vout
end
.endc
.end
