Akerail input offset of each pair
.include circuit/akerail.spice

* supply
vdd vdd 0 {vdd}
ibias_n vdd ibias_n 10u
ibias_p vdd ibias_p 10u
vpd pd 0 0

* NMOS pair selected above mid-supply
vsrc_n src_n 0 {vdd/2 + 0.4}
rsrc_n src_n vin_n 10k
xdut_n vdd 0 ibias_n pd vin_n vout_n vout_n akerail

* PMOS pair selected below mid-supply
vsrc_p src_p 0 {vdd/2 - 0.4}
rsrc_p src_p vin_p 10k
xdut_p vdd 0 ibias_p pd vin_p vout_p vout_p akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut_n.outn)={vdd-0.8} v(xdut_n.outp)={vdd-0.8} v(xdut_p.outn)={vdd-0.8} v(xdut_p.outp)={vdd-0.8}

* start each comparator in its own decision and each output near its input
* Without these, Newton, gmin and source stepping can all fail under mismatch, and the
* transient fallback leaves the latch to settle from an arbitrary state.
.nodeset v(xdut_n.sel)={vdd} v(xdut_n.selb)=0 v(xdut_n.xdetector.out)={vdd}
+ v(xdut_n.xdetector.reft)={vdd} v(xdut_n.xdetector.vint)={vdd-0.8}
+ v(vout_n)={vdd/2+0.4} v(xdut_n.xoutput.a)={vdd-0.8} v(xdut_n.xoutput.b)=0.7
.nodeset v(xdut_p.sel)=0 v(xdut_p.selb)={vdd} v(xdut_p.xdetector.out)=0
+ v(xdut_p.xdetector.vint)={vdd} v(xdut_p.xdetector.reft)={vdd-0.8}
+ v(vout_p)={vdd/2-0.4} v(xdut_p.xoutput.a)={vdd-0.8} v(xdut_p.xoutput.b)=0.7

.control
tran 5n 15u 0 5n
let error_n = v(vout_n) - v(vin_n)
let error_p = v(vout_p) - v(vin_p)
meas tran diff_n avg error_n from=14u to=15u
meas tran diff_p avg error_p from=14u to=15u
meas tran sel_n avg v(xdut_n.sel) from=14u to=15u
meas tran sel_p avg v(xdut_p.sel) from=14u to=15u

* check the selected pair before reporting
let supply = v(vdd)[0]
if sel_n > supply / 2
  let offset_n_mv = diff_n * 1000
  echo "offset_n_mv = $&offset_n_mv"
else
  echo "error: NMOS pair not selected at VDD/2 + 0.4 V"
end
if sel_p < supply / 2
  let offset_p_mv = diff_p * 1000
  echo "offset_p_mv = $&offset_p_mv"
else
  echo "error: PMOS pair not selected at VDD/2 - 0.4 V"
end
.endc
.end
