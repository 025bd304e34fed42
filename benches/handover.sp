Akerail hand-over between the input pairs
.include circuit/akerail.spice
.param pol=0

* supply and bias at full, power-down until 1 us
* The operating point is taken in power-down, where it converges at every corner. With PD
* low no operating point at full supply converged at ff, 3.6 V, -20 C, and a ramp of the
* supply from zero stalled at the IBIAS pin there once the choppers were in.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vpol pol 0 {pol*vdd}

* input ramp rail to rail in 10 us and back in 10 us, 3 us after the wake-up starts
* Every step of this deck is at most 5 ns, so its time is set by its length.
vsrc src 0 pwl(0 0 4u 0 14u {vdd} 24u 0 25u 0)
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout pol akerail

.csparam polarity={pol}
.csparam supply={vdd}

.control
* at most 5 ns a step: with 20 ns steps, 4 of 20 mismatch samples at tt stopped at a SEL
* edge with "timestep too small", and 1 of 20 with 10 ns steps or with a charge tolerance of
* 1e-16 C
tran 5n 25u 0 5n

* park node stays near its operating point while a stage is parked
meas tran park_min_v min v(xdut.xoutput.park) from=4u to=25u
meas tran park_max_v max v(xdut.xoutput.park) from=4u to=25u

* check the polarity latch before writing the waveforms
meas tran chop avg v(xdut.chop) from=24u to=25u
let latch = chop gt supply / 2
echo "latch = $&latch"
if abs(latch - polarity) > 0.5
  echo "error: polarity latch holds $&latch with pol = $&polarity"
else
  set wr_singlescale
  set wr_vecnames
  let sel = v(xdut.sel)
  let vin = v(vin)
  let vout = v(vout)
  let vdd = v(vdd)
  let src = v(src)
  wrdata handover.txt vin vout sel vdd src
end
.endc
.end
