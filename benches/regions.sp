Akerail saturation margins of the current sources and cascodes
.include circuit/akerail.spice
.param pol=0

* supply
vdd vdd 0 {vdd}
vpd pd 0 0
vpol pol 0 {pol*vdd}
vmid mid 0 {vdd/2}
ibias vdd ibias 10u

* closed loop into the ladder load
vsrc src 0 {vdd/2}
rsrc src vin 10k
xdut vdd 0 ibias pd vin vout vout pol akerail
rload vout mid 2k
cload vout 0 100p

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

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
let vins = vector(4)
let vins[0] = 0.2
let vins[1] = supply / 2 - 0.15
let vins[2] = supply / 2 + 0.15
let vins[3] = supply - 0.2
let k = 0
echo "point vin sel device type vds vdss ids" > regions.txt

* Solve each point, then list vds and vdss of every device that must stay saturated
foreach point low mid_low mid_high high
  let vnow = const.vins[const.k]
  set vin = "$&vnow"
  alter vsrc dc = $vin
  op
  let vsel = v(xdut.sel)
  set vsel = "$&vsel"
  let above_a = v(vdd) - v(xdut.xoutput.a)
  let above_park = v(vdd) - v(xdut.xoutput.park)
  let above_b = v(xdut.xoutput.b)
  echo "$point: vin $vin V, sel $vsel V, VDD-A $&above_a V, VDD-PARK $&above_park V, B $&above_b V"

  * list no device where the latch disagrees with pol or leans on its ties
  let latch = v(xdut.chop) gt v(vdd) / 2
  let tie_na = max(abs(i(vtie_d)), abs(i(vtie_db))) * 1e9
  echo "$point: latch = $&latch, tie current $&tie_na nA"
  if abs(latch - polarity) + (tie_na gt 10) > 0.5
    echo "error: polarity latch holds $&latch with pol = $&polarity, ties $&tie_na nA, at $point"
    let const.k = const.k + 1
    continue
  end

  foreach device xbias.xmsinkp xbias.xmsinkpc xbias.xmsinkpt xbias.xmfoln xbias.xmref_a xbias.xmref_b xbias.xmnbias_a xbias.xmnbias_b xbias.xmncas xbias.xmntail xstage_n.xtail xstage_n.xcasn1 xstage_n.xcasn2 xstage_n.xmir1 xstage_n.xmir2 xstage_p.xsnk1 xstage_p.xsnk2 xstage_p.xcasn1 xstage_p.xcasn2 xdetector.xmtail_a xdetector.xmtail_b xoutput.xparksink xoutput.xcasdrive xoutput.xrefcas xoutput.xrefsink xoutput.xsinkcas xoutput.xsink xoutput.xstackp xoutput.xfn
    let vds = @n.xdut.{$device}.nsg13_hv_nmos[vds]
    let vdss = @n.xdut.{$device}.nsg13_hv_nmos[vdss]
    let ids = @n.xdut.{$device}.nsg13_hv_nmos[ids]
    echo "$point $vin $vsel $device nmos $&vds $&vdss $&ids" >> regions.txt
  end

  foreach device xbias.xmsrcnc xbias.xmsrcnt xbias.xmfolp xbias.xmpref xbias.xmpbias xbias.xmpcas xbias.xmptail xstage_n.xsrc1 xstage_n.xsrc2 xstage_n.xcasp1 xstage_n.xcasp2 xstage_p.xtail xstage_p.xcasp1 xstage_p.xcasp2 xstage_p.xmir1 xstage_p.xmir2 xoutput.xsrc xoutput.xsrccas xoutput.xcasdrivesrc xoutput.xrefsrc xoutput.xrefsrccas xoutput.xstackn xoutput.xfp
    let vds = @n.xdut.{$device}.nsg13_hv_pmos[vds]
    let vdss = @n.xdut.{$device}.nsg13_hv_pmos[vdss]
    let ids = @n.xdut.{$device}.nsg13_hv_pmos[ids]
    echo "$point $vin $vsel $device pmos $&vds $&vdss $&ids" >> regions.txt
  end

  let const.k = const.k + 1
end
.endc
.end
