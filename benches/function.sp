Akerail gray-level sequence
.include circuit/akerail.spice
.param pol=0

* supply and bias, power-down released at 2 us
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vpol pol 0 {pol*vdd}

* eight 5 us gray levels across GREF and out to 0.2 V and VDD-0.2 V
.param l0={vdd/2-0.5} l1=0.2 l2={0.62*vdd} l3={0.45*vdd} l4={vdd-0.2}
.param l5={0.3*vdd} l6={0.55*vdd} l7=0.2 l8={0.8*vdd}
vsrc src 0 pwl(0 {l0} 7u {l0} 7.01u {l1} 12u {l1} 12.01u {l2} 17u {l2} 17.01u {l3}
+ 22u {l3} 22.01u {l4} 27u {l4} 27.01u {l5} 32u {l5} 32.01u {l6}
+ 37u {l6} 37.01u {l7} 42u {l7} 42.01u {l8} 47u {l8})
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout pol akerail

.csparam polarity={pol}
.csparam supply={vdd}

.control
* at most 20 ns a step: at tt on the blocks the error was 0.038223 mV, as with 5 ns steps,
* in a third of the time
tran 5n 47u 0 20n

* check the polarity latch before writing the waveforms
meas tran chop avg v(xdut.chop) from=46u to=47u
let latch = chop gt supply / 2
echo "latch = $&latch"
if abs(latch - polarity) > 0.5
  echo "error: polarity latch holds $&latch with pol = $&polarity"
else
  set wr_singlescale
  set wr_vecnames
  let vsrc = v(src)
  let vin = v(vin)
  let vout = v(vout)
  wrdata function.txt vsrc vin vout
end
.endc
.end
