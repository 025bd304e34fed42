Akerail operating point of two buffers on adjacent ladder taps
.include circuit/akerail.spice
.param pol=0

* Take out any shunts that a configuration's options add, as in the single-buffer deck
.option rshunt=1e30

* supply, PD tied low and POL tied to a rail, a bias current for each buffer
vdd vdd 0 {vdd}
ibias_low vdd ibias_low 10u
ibias_high vdd ibias_high 10u
vpd pd 0 0
vpol pol 0 {pol*vdd}
vmid mid 0 {vdd/2}

* two taps of a gamma ladder, each through 10 kOhm
vsrc_low src_low 0 {0.36*vdd}
vsrc_high src_high 0 {0.64*vdd}
rsrc_low src_low vin_low 10k
rsrc_high src_high vin_high 10k
xlow vdd 0 ibias_low pd vin_low vout_low vout_low pol akerail
xhigh vdd 0 ibias_high pd vin_high vout_high vout_high pol akerail

* 2 kOhm between the outputs, 2 kOhm from each to mid-supply, 100 pF each
rtap vout_low vout_high 2k
rload_low vout_low mid 2k
rload_high vout_high mid 2k
cload_low vout_low 0 100p
cload_high vout_high 0 100p

.csparam supply={vdd}

.control
* keep Newton, gmin stepping and source stepping, and turn off the transient fallback
optran 1 1 1 0 0 0
op

* check that both buffers' SEL and CHOP sit at a rail
let margin = supply / 10
let bad = 0
foreach buffer xlow xhigh
  let sel = v({$buffer}.sel)
  let chop = v({$buffer}.chop)
  echo "$buffer: sel $&sel V, chop $&chop V"
  if not (((sel lt margin) or (sel gt supply - margin)) and ((chop lt margin) or (chop gt supply - margin)))
    echo "error: SEL or CHOP of $buffer off the rails"
    let bad = bad + 1
  end
end

let error_low = abs(v(vout_low) - v(vin_low)) * 1000
let error_high = abs(v(vout_high) - v(vin_high)) * 1000
echo "error_low_mv = $&error_low"
echo "error_high_mv = $&error_high"
if bad eq 0
  let worst = max(error_low, error_high)
  echo "error_mv = $&worst"
end
.endc
.end
