Akerail input offset of each pair in both polarities
.include circuit/akerail.spice

* supply and bias at full, power-down at the start
* The run starts from zero node voltages (uic) with PD high, where every bias is off, in
* place of an operating point: the op needed gmin stepping on both buffers, a quarter of
* the run's time, and a ramp of the supply from zero stalled at about 0.8 V in 2 of 3
* samples at -20 C once the choppers were in, with "timestep too small" at the IBIAS pin.
vdd vdd 0 {vdd}
ibias_n vdd ibias_n 10u
ibias_p vdd ibias_p 10u

* POL low in the first power-down, high in the second
* The latch takes POL only while PD is high, so neither reading rests on its power-up state.
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 5.2u 0 5.21u {vdd} 6.2u {vdd} 6.21u 0)
vpol pol 0 pwl(0 0 5.5u 0 5.51u {vdd})

* NMOS pair selected above mid-supply
vsrc_n src_n 0 {vdd/2 + 0.4}
rsrc_n src_n vin_n 10k
xdut_n vdd 0 ibias_n pd vin_n vout_n vout_n pol akerail

* PMOS pair selected below mid-supply
vsrc_p src_p 0 {vdd/2 - 0.4}
rsrc_p src_p vin_p 10k
xdut_p vdd 0 ibias_p pd vin_p vout_p vout_p pol akerail

* The error is static, so a 50 ns step is enough. On one sample at 125 C and at -20 C this
* gave figures within 2 nV of those of the earlier form of this deck (an operating point
* and 7 us of settling after each release) in about 30 % less time. With the truncation-error
* tolerance loosened as well (trtol 20) one sample in eight stopped at PD's fall with
* "timestep too small" at the IBIAS pin.

.control
* settle for 3.5 us after each release, then average over the last half microsecond
tran 10n 10.2u 0 50n uic
let error_n = v(vout_n) - v(vin_n)
let error_p = v(vout_p) - v(vin_p)
meas tran supply avg v(vdd) from=4.7u to=5.2u
meas tran diff_n avg error_n from=4.7u to=5.2u
meas tran diff_p avg error_p from=4.7u to=5.2u
meas tran sel_n avg v(xdut_n.sel) from=4.7u to=5.2u
meas tran sel_p avg v(xdut_p.sel) from=4.7u to=5.2u
meas tran chop_n avg v(xdut_n.chop) from=4.7u to=5.2u
meas tran chop_p avg v(xdut_p.chop) from=4.7u to=5.2u
meas tran diff_n_inv avg error_n from=9.7u to=10.2u
meas tran diff_p_inv avg error_p from=9.7u to=10.2u
meas tran sel_n_inv avg v(xdut_n.sel) from=9.7u to=10.2u
meas tran sel_p_inv avg v(xdut_p.sel) from=9.7u to=10.2u
meas tran chop_n_inv avg v(xdut_n.chop) from=9.7u to=10.2u
meas tran chop_p_inv avg v(xdut_p.chop) from=9.7u to=10.2u

* check the selected pair and the polarity before reporting
let ready_n = (sel_n gt supply / 2) * (sel_n_inv gt supply / 2)
let ready_n = ready_n * (chop_n lt supply / 2) * (chop_n_inv gt supply / 2)
if ready_n > 0.5
  let offset_n_mv = diff_n * 1000
  let offset_n_inv_mv = diff_n_inv * 1000
  let residual_n_mv = (offset_n_mv + offset_n_inv_mv) / 2
  echo "offset_n_mv = $&offset_n_mv"
  echo "offset_n_inv_mv = $&offset_n_inv_mv"
  echo "residual_n_mv = $&residual_n_mv"
else
  echo "error: NMOS pair not selected at VDD/2 + 0.4 V, or its latch missed POL"
end
let ready_p = (sel_p lt supply / 2) * (sel_p_inv lt supply / 2)
let ready_p = ready_p * (chop_p lt supply / 2) * (chop_p_inv gt supply / 2)
if ready_p > 0.5
  let offset_p_mv = diff_p * 1000
  let offset_p_inv_mv = diff_p_inv * 1000
  let residual_p_mv = (offset_p_mv + offset_p_inv_mv) / 2
  echo "offset_p_mv = $&offset_p_mv"
  echo "offset_p_inv_mv = $&offset_p_inv_mv"
  echo "residual_p_mv = $&residual_p_mv"
else
  echo "error: PMOS pair not selected at VDD/2 - 0.4 V, or its latch missed POL"
end
.endc
.end
