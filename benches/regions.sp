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
.nodeset v(xdut.xpolarity.d)={pol*vdd} v(xdut.xpolarity.df)={pol*vdd}
+ v(xdut.xpolarity.db)={(1-pol)*vdd} v(xdut.chop)={pol*vdd} v(xdut.chopb)={(1-pol)*vdd}

.csparam supply={vdd}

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
