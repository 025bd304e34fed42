Akerail loop stability with each pair selected
.include circuit/akerail.spice
.param pol=0

* supply
vdd vdd 0 {vdd}
vpd pd 0 0
vpol pol 0 {pol*vdd}
vmid mid 0 {vdd/2}
ibias vdd ibias 10u

* loop broken at VFB by a series test source
* VFB is a gate, far higher in impedance than VOUT, so the loop gain is -v(vout)/v(vfb).
* The loop stays closed in DC, so the operating point is that of the closed loop.
.param vpoint={vdd/2}
vsrc vin 0 {vpoint}
xdut vdd 0 ibias pd vin vfb vout pol akerail
vdrive vfb vout dc 0 ac 1
rload vout mid 2k
cload vout 0 100p

* set the polarity latch from pol, as PD never opens it here
* A nodeset alone does not outlast ngspice's gmin stepping, which loads every node with up
* to 1 mS to ground and leaves the latch at CHOP low, so each storage node is also tied to
* its level through 100 Ohm. Once the latch holds, a tie carries only its node's leakage; a
* latch that did not hold would draw milliamperes, and the deck then gives no figure.
.nodeset v(xdut.xpolarity.d)={pol*vdd} v(xdut.xpolarity.df)={pol*vdd}
+ v(xdut.xpolarity.db)={(1-pol)*vdd} v(xdut.chop)={pol*vdd} v(xdut.chopb)={(1-pol)*vdd}
vtie_d tie_d 0 {pol*vdd}
rtie_d xdut.xpolarity.d tie_d 100
vtie_db tie_db 0 {(1-pol)*vdd}
rtie_db xdut.xpolarity.db tie_db 100

.csparam supply={vdd}
.csparam polarity={pol}

.control
* turn off ngspice's transient fallback, so that a point it would have rescued stops instead
optran 1 1 1 0 0 0

* one buffer, four operating points solved one after another: two for each pair,
* outside the detector's hysteresis so that each point has a single SEL state
let vins = vector(4)
let vins[0] = supply / 2 + 0.15
let vins[1] = supply - 0.2
let vins[2] = supply / 2 - 0.15
let vins[3] = 0.2
let k = 0
set supply = "$&supply"
set polarity = "$&polarity"
set wr_singlescale
set wr_vecnames

foreach point stab_n1.txt stab_n2.txt stab_p1.txt stab_p2.txt
  let vnow = const.vins[const.k]
  set vin = "$&vnow"
  alterparam vpoint = $vin
  reset
  op
  let vsel = v(xdut.sel)
  set vsel = "$&vsel"
  let latch = v(xdut.chop) gt $supply / 2
  set latch = "$&latch"
  let tie_na = max(abs(i(vtie_d)), abs(i(vtie_db))) * 1e9
  set tie_na = "$&tie_na"
  echo "$point: sel = $vsel, latch = $latch, tie current $tie_na nA"
  if abs($latch - $polarity) + ($tie_na gt 10) > 0.5
    echo "error: polarity latch holds $latch with pol = $polarity, ties $tie_na nA, at $point"
    let const.k = const.k + 1
    continue
  end
  ac dec 20 100 1g
  let gain = -v(vout) / v(vfb)
  let re = real(gain)
  let im = imag(gain)
  let sel = 0 * real(frequency) + $vsel
  let vdd = 0 * real(frequency) + $supply
  wrdata $point re im sel vdd
  let const.k = const.k + 1
end
.endc
.end
