Akerail wake-up from power-down
.include circuit/akerail.spice
.param pol=0

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* power-down released at 5 us, polarity taken before
vpd pdsrc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pdsrc pd 1k
vpol pol 0 {pol*vdd}
vsrc src 0 2.8
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout pol akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.csparam polarity={pol}

.control
* at most 20 ns a step: at tt on the blocks the wake time was 1.1250 us, where 5 ns steps
* gave 1.1248 us
tran 5n 17u 0 20n

* check the polarity latch at the end
meas tran chop avg v(xdut.chop) from=16u to=17u
meas tran supply avg v(vdd) from=16u to=17u
let latch = chop gt supply / 2
echo "latch = $&latch"
if abs(latch - polarity) > 0.5
  echo "error: polarity latch holds $&latch with pol = $&polarity"
else
  set wr_singlescale
  set wr_vecnames
  let pd = v(pd)
  let vin = v(vin)
  let vout = v(vout)
  let vdd = v(vdd)
  wrdata wake.txt pd vin vout vdd
end
.endc
.end
