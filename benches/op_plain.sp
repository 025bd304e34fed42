Akerail operating point in a plain deck
.include circuit/akerail.spice
.param pol=0

* Take out any shunts that a configuration's options add, which an integrator's deck does not have.
* ngspice ignores rshunt=0 once it is set, so the shunt goes to 1e30 Ohm, far below gmin.
* A 1 pA source into a lone 1 fF capacitor reads 1.0 V with rshunt=1e12 and
* 1e18 V with this line after it (tt, this machine's ngspice), so the line takes effect.
.option rshunt=1e30

* supply and bias, PD tied low and POL tied to a rail
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0
vpol pol 0 {pol*vdd}
vmid mid 0 {vdd/2}

* buffer from a 10 kOhm source into the ladder load
vsrc src 0 1
rsrc src vin 10k
xdut vdd 0 ibias pd vin vout vout pol akerail
rload vout mid 2k
cload vout 0 100p

.csparam supply={vdd}

.control
* keep Newton, gmin stepping and source stepping, and turn off the transient fallback
* A zero step turns the fallback off; zeros in the first three fields would turn off the
* three methods as well. On the circuit before its mend, a level that needed the fallback
* then stopped with "could not be simulated" instead.
optran 1 1 1 0 0 0

* ten levels from 0.2 V to VDD-0.2 V, the nearest 0.2 V from GREF at mid-supply
let levels = vector(10)
let levels[0] = 0.2
let levels[1] = 0.3
let levels[2] = 0.6
let levels[3] = 1.0
let levels[4] = supply / 2 - 0.2
let levels[5] = supply / 2 + 0.2
let levels[6] = supply - 1.0
let levels[7] = supply - 0.6
let levels[8] = supply - 0.3
let levels[9] = supply - 0.2
let worst = 0
let bad = 0
let margin = supply / 10

* solve each level afresh, with the 2 kOhm load and with the load taken out
foreach load 2k 1e30
  let k = 0
  while k < 10
    let level = levels[k]
    set level = "$&level"
    reset
    alter vsrc dc = $level
    alter rload = $load
    op
    let error = abs(v(vout) - v(vin)) * 1000
    let sel = v(xdut.sel)
    let chop = v(xdut.chop)
    let railed = ((sel lt margin) or (sel gt supply - margin)) and ((chop lt margin) or (chop gt supply - margin))
    let out = v(vout)
    echo "level $level V, load $load Ohm: vout $&out V, sel $&sel V, chop $&chop V, error $&error mV"
    if railed
      if error gt worst
        let worst = error
      end
    else
      echo "error: SEL or CHOP off the rails at $level V with $load Ohm"
      let bad = bad + 1
    end
    let k = k + 1
  end
end

if bad eq 0
  echo "error_mv = $&worst"
end
.endc
.end
