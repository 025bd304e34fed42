Akerail offsets and static error of one part at both polarities
.include circuit/akerail.spice
.param dc=0 pol=0

* 200 Newton iterations at each point of a DC sweep, where ngspice allows 50: with 50, one
* mismatch sample at tt lost the sweep at POL high beside the hand-over, and gmin and source
* stepping from scratch did not find the point again
.options itl2=200

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* four wakes of 5.2 us, as in the offset bench: NMOS pair and PMOS pair at POL low, then
* PMOS pair and NMOS pair at POL high
* POL and VIN change while PD is high. With dc=1 each source takes its first value, so PD is
* low and POL is pol in the DC sweeps.
vpd pd 0 pwl(0 {(1-dc)*vdd} 1u {(1-dc)*vdd} 1.01u 0 5.2u 0 5.21u {vdd} 6.2u {vdd} 6.21u 0
+ 10.4u 0 10.41u {vdd} 11.4u {vdd} 11.41u 0 15.6u 0 15.61u {vdd} 16.6u {vdd} 16.61u 0)
vpol pol 0 pwl(0 {dc*pol*vdd} 10.7u {dc*pol*vdd} 10.71u {vdd})
vlevel level 0 pwl(0 {(1-dc)*(vdd/2+0.4)} 5.5u {(1-dc)*(vdd/2+0.4)} 5.51u {vdd/2-0.4}
+ 15.9u {vdd/2-0.4} 15.91u {vdd/2+0.4})

* input from the offset levels in the wakes, or swept as in the static-error bench
vsweep sweep 0 0
bsrc src 0 v = v(level) + {dc} * (0.2 + abs(v(sweep)))
rsrc src vin 10k
xdut vdd 0 ibias pd vin vout vout pol akerail

* ladder load to mid-supply in the DC sweeps only
vmid mid 0 {vdd/2}
rload vout mid {2e3+(1-dc)*1e15}

* start the stage outputs near node A and the comparator high, as in the static-error bench
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}
.nodeset v(xdut.sel)={vdd} v(xdut.selb)=0 v(xdut.xdetector.out)={vdd} v(vout)={vdd-0.2}

* set the polarity latch from pol in the DC sweeps
* The ties are open during the wakes, where PD sets the latch.
.nodeset v(xdut.xpolarity.d)={pol*vdd} v(xdut.xpolarity.df)={pol*vdd}
+ v(xdut.xpolarity.db)={(1-pol)*vdd} v(xdut.chop)={pol*vdd} v(xdut.chopb)={(1-pol)*vdd}
vtie_d tie_d 0 {pol*vdd}
rtie_d xdut.xpolarity.d tie_d {100+(1-dc)*1e15}
vtie_db tie_db 0 {(1-pol)*vdd}
rtie_db xdut.xpolarity.db tie_db {100+(1-dc)*1e15}

.csparam span={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames

* settle for 3.5 us after each release, then average over the last half microsecond
tran 10n 20.8u 0 50n uic
let supply = v(vdd)[0]
set supply = "$&supply"
let error = v(vout) - v(vin)
let sel = v(xdut.sel)
let chop = v(xdut.chop)
meas tran offset_n avg error from=4.7u to=5.2u
meas tran sel_n avg sel from=4.7u to=5.2u
meas tran chop_n avg chop from=4.7u to=5.2u
meas tran offset_p avg error from=9.9u to=10.4u
meas tran sel_p avg sel from=9.9u to=10.4u
meas tran chop_p avg chop from=9.9u to=10.4u
meas tran offset_p_inv avg error from=15.1u to=15.6u
meas tran sel_p_inv avg sel from=15.1u to=15.6u
meas tran chop_p_inv avg chop from=15.1u to=15.6u
meas tran offset_n_inv avg error from=20.3u to=20.8u
meas tran sel_n_inv avg sel from=20.3u to=20.8u
meas tran chop_n_inv avg chop from=20.3u to=20.8u

* check the selected pair and the polarity of each wake
let ready = (sel_n gt $supply / 2) * (sel_n_inv gt $supply / 2)
let ready = ready * (sel_p lt $supply / 2) * (sel_p_inv lt $supply / 2)
let ready = ready * (chop_n lt $supply / 2) * (chop_p lt $supply / 2)
let ready = ready * (chop_p_inv gt $supply / 2) * (chop_n_inv gt $supply / 2)
if ready > 0.5
  let offset_n_mv = offset_n * 1000
  let offset_p_mv = offset_p * 1000
  let offset_n_inv_mv = offset_n_inv * 1000
  let offset_p_inv_mv = offset_p_inv * 1000
  echo "wake_offset_n_mv = $&offset_n_mv"
  echo "wake_offset_p_mv = $&offset_p_mv"
  echo "wake_offset_n_inv_mv = $&offset_n_inv_mv"
  echo "wake_offset_p_inv_mv = $&offset_p_inv_mv"
else
  echo "error: a wake selected the wrong pair or its latch missed POL"
end

* sweep down from VDD-0.2 V and back up in 10 mV steps at each polarity
let start = -span
let stop = span
set start = "$&start"
set stop = "$&stop"
alterparam dc=1
foreach polarity 0 1
  alterparam pol=$polarity
  reset
  dc vsweep $start $stop 0.01
  let latch_low = vecmin(v(xdut.chop) gt $supply / 2)
  let latch_high = vecmax(v(xdut.chop) gt $supply / 2)
  let tie_na = max(vecmax(abs(i(vtie_d))), vecmax(abs(i(vtie_db)))) * 1e9
  echo "sweep_latch_$polarity = $&latch_low"
  echo "sweep_latch_$polarity = $&latch_high"
  echo "sweep_tie_$polarity = $&tie_na"
  if abs(latch_low - $polarity) + abs(latch_high - $polarity) + (tie_na gt 10) > 0.5
    echo "error: polarity latch holds $&latch_low to $&latch_high with pol = $polarity, ties $&tie_na nA"
  end

  * split the sweep at its turning point, each direction with VIN as its scale
  let last = length(v(vin)) - 1
  let turn = floor(last / 2)
  let selected = v(xdut.sel)
  let vin_down = v(vin)[0,turn]
  let vout_down = v(vout)[0,turn]
  let sel_down = selected[0,turn]
  let vin_up = v(vin)[turn,last]
  let vout_up = v(vout)[turn,last]
  let sel_up = selected[turn,last]
  let vin = vin_down
  let vout = vout_down
  let sel = sel_down
  setscale vin
  wrdata static_down_{$polarity}.txt vin vout sel
  let vin = vin_up
  let vout = vout_up
  let sel = sel_up
  setscale vin
  wrdata static_up_{$polarity}.txt vin vout sel
end
.endc
.end
