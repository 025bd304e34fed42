Akerail loop stability with each pair selected
.include circuit/akerail.spice

* supply
vdd vdd 0 {vdd}
vpd pd 0 0
vmid mid 0 {vdd/2}
ibias vdd ibias 10u

* loop opened at VFB: 1 GH closes it in DC, 1 F injects the test signal
vsrc vin 0 {vdd/2}
xdut vdd 0 ibias pd vin vfb vout akerail
lbreak vout vfb 1g
cbreak vfb drive 1
vdrive drive 0 0 ac 1
rload vout mid 2k
cload vout 0 100p

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.csparam supply={vdd}

.control
* one buffer, four operating points solved one after another: two for each pair,
* outside the detector's hysteresis so that each point has a single SEL state
let vins = vector(4)
let vins[0] = supply / 2 + 0.15
let vins[1] = supply - 0.2
let vins[2] = supply / 2 - 0.15
let vins[3] = 0.2
let k = 0
set supply = "$&supply"
set wr_singlescale
set wr_vecnames

foreach point stab_n1.txt stab_n2.txt stab_p1.txt stab_p2.txt
  let vnow = const.vins[const.k]
  set vin = "$&vnow"
  alter vsrc dc = $vin
  op
  let vsel = v(xdut.sel)
  set vsel = "$&vsel"
  echo "$point: sel = $vsel"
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
