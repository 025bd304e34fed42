Akerail supply rejection, output impedance and noise
.include circuit/akerail.spice
.param pol=0

* supply and bias
vdd vdd 0 dc {vdd} ac 0
ibias vdd ibias 10u
vpd pd 0 0
vpol pol 0 dc {pol*vdd} ac 0
vmid mid 0 {vdd/2}

* input through 10 kOhm, loop closed at VFB
.param vpoint={vdd/2 + 0.4}
vsrc src 0 dc {vpoint} ac 0
rsrc src vin 10k
xdut vdd 0 ibias pd vin vout vout pol akerail

* load to mid-supply and the output test current
rload vout mid 2k
cload vout 0 100p
iout 0 vout dc 0 ac 0

* start the output at the input and the stage outputs near node A
.nodeset v(vout)={vpoint} v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

* start node A, node B and the comparator near each point's own solution
.nodeset v(xdut.xoutput.a)={vpoint > vdd-0.6 ? vdd-1.4 : vdd-0.8} v(xdut.xoutput.b)={0.7 + 0.3*max(0, 1-vpoint)}
.nodeset v(xdut.sel)={vpoint > vdd/2 ? vdd : 0} v(xdut.selb)={vpoint > vdd/2 ? 0 : vdd}

* set the polarity latch from pol, as PD never opens it here
* A nodeset alone does not outlast ngspice's gmin stepping, so each storage node is also
* tied to its level through 100 Ohm. A latch that did not hold would draw milliamperes
* through its tie, and the deck then gives no figure.
.nodeset v(xdut.xpolarity.d)={pol*vdd} v(xdut.xpolarity.df)={pol*vdd}
+ v(xdut.xpolarity.db)={(1-pol)*vdd} v(xdut.chop)={pol*vdd} v(xdut.chopb)={(1-pol)*vdd}
vtie_d tie_d 0 dc {pol*vdd} ac 0
rtie_d xdut.xpolarity.d tie_d 100
vtie_db tie_db 0 dc {(1-pol)*vdd} ac 0
rtie_db xdut.xpolarity.db tie_db 100

* Kit noise was checked at tt, 27 C: rhigh (165.5 kOhm) and rppd (5.218 kOhm) alone give 52.37 and 9.300 nV/rtHz,
* within 1 ppm of 4kTR, and one sg13_hv_nmos (5/1 um, diode at 20 uA) gives 301.6 nV/rtHz at 1 kHz, 13.74 at 1 MHz.

* use Sparse, because KLU breaks the noise analysis in this ngspice
.option sparse

.csparam supply={vdd}

.control
* turn off ngspice's transient fallback, so that a point it would have rescued stops instead
optran 1 1 1 0 0 0

set supply = "$&supply"
set wr_singlescale
set wr_vecnames
let worst_uv = 0
let failed = 0

* one buffer at four points: each pair at each polarity
* VIN is 0.4 V off mid-supply, outside the detector's hysteresis, so each point has a
* single SEL state.
let offsets = vector(4)
let offsets[0] = 0.4
let offsets[1] = 0.4
let offsets[2] = -0.4
let offsets[3] = -0.4
let polarities = vector(4)
let polarities[0] = 0
let polarities[1] = 1
let polarities[2] = 0
let polarities[3] = 1
let k = 0

foreach point n0 n1 p0 p1
  let vnow = $supply / 2 + const.offsets[const.k]
  let pnow = const.polarities[const.k]
  let const.k = const.k + 1
  set vin = "$&vnow"
  set polarity = "$&pnow"
  alterparam vpoint = $vin
  alterparam pol = $polarity
  reset

  * check the latch at the operating point
  op
  let vsel = v(xdut.sel)
  set vsel = "$&vsel"
  let latch = v(xdut.chop) gt $supply / 2
  set latch = "$&latch"
  let tie_na = max(abs(i(vtie_d)), abs(i(vtie_db))) * 1e9
  set tie_na = "$&tie_na"
  echo "$point: vin $vin V, sel $vsel V, latch $latch, tie current $tie_na nA"
  if abs($latch - $polarity) + ($tie_na gt 10) > 0.5
    echo "error: polarity latch holds $latch with pol = $polarity, ties $tie_na nA, at $point"
    let const.failed = 1
    continue
  end

  * ripple every source that sits at the supply
  * The POL pin and the latch ties follow VDD when they are high.
  let other = 1 - $polarity
  set other = "$&other"
  alter @vdd[acmag] = 1
  alter @vpol[acmag] = $polarity
  alter @vtie_d[acmag] = $polarity
  alter @vtie_db[acmag] = $other
  ac dec 20 10 100meg
  let psrr = -db(v(vout))
  meas ac psrr_{$point}_100_db find psrr at=100
  meas ac psrr_{$point}_10k_db find psrr at=10k
  meas ac psrr_{$point}_130k_db find psrr at=130k
  meas ac psrr_{$point}_259k_db find psrr at=259k
  meas ac psrr_{$point}_1meg_db find psrr at=1meg
  wrdata small_psrr_{$point}.txt psrr
  alter @vdd[acmag] = 0
  alter @vpol[acmag] = 0
  alter @vtie_d[acmag] = 0
  alter @vtie_db[acmag] = 0

  * inject 1 A into VOUT
  alter @iout[acmag] = 1
  ac dec 20 10 100meg
  let zout = abs(v(vout))
  meas ac zout_{$point}_1k_ohm find zout at=1k
  meas ac zout_{$point}_1meg_ohm find zout at=1meg
  alter @iout[acmag] = 0

  * integrate the output noise from 1 Hz to 10 MHz
  * The noise analysis sees the awake, settled buffer and not its power-down at every line,
  * so each noise figure is an estimate for the awake buffer. The input-referred density
  * includes the 10 kOhm source resistor (12.9 nV/rtHz at 27 C). The analysis takes its
  * gain from the whole AC solution, so vsrc must be the only source with an AC value.
  alter @vsrc[acmag] = 1
  noise v(vout) vsrc dec 20 1 10meg
  let total_uv = onoise_total * 1e6
  echo "noise_out_{$point}_uv = $&total_uv"
  let const.worst_uv = max(const.worst_uv, total_uv)

  * read the input-referred density at 1 kHz and 100 kHz, points 60 and 100 of the sweep
  setplot previous
  let density_1k = inoise_spectrum[60] * 1e9
  let density_100k = inoise_spectrum[100] * 1e9
  echo "noise_in_{$point}_1k_nv = $&density_1k"
  echo "noise_in_{$point}_100k_nv = $&density_100k"
  let density = onoise_spectrum
  wrdata small_noise_{$point}.txt density
  alter @vsrc[acmag] = 0
end

* report the worst output noise, only when every point gave one
if const.failed < 0.5
  let noise_mv = const.worst_uv / 1000
  echo "noise_mv = $&noise_mv"
end
.endc
.end
