Akerail input offset of each pair
.include circuit/akerail.spice

* supply, then reference current, ramped from zero
* The operating point is then taken with every source at zero, where it converges at once.
* Under mismatch a solution at full supply failed Newton, gmin and source stepping and
* the transient fallback in 2 of 100 samples. The current waits for the supply, because
* a current into the pin before the bias switch conducts stalled one sample.
vdd vdd 0 pwl(0 0 1u {vdd})
ibias_n vdd ibias_n pwl(0 0 1u 0 2u 10u)
ibias_p vdd ibias_p pwl(0 0 1u 0 2u 10u)
vpd pd 0 0

* NMOS pair selected above mid-supply
vsrc_n src_n 0 {vdd/2 + 0.4}
rsrc_n src_n vin_n 10k
xdut_n vdd 0 ibias_n pd vin_n vout_n vout_n akerail

* PMOS pair selected below mid-supply
vsrc_p src_p 0 {vdd/2 - 0.4}
rsrc_p src_p vin_p 10k
xdut_p vdd 0 ibias_p pd vin_p vout_p vout_p akerail

.control
* settle for 8 us after the bias current, then average over the last microsecond
* The error is static, so a 50 ns step is enough. On one sample it gave the same figures to
* six digits as a 5 ns step at 15 us, in a quarter of the time.
tran 10n 10u 0 50n
let error_n = v(vout_n) - v(vin_n)
let error_p = v(vout_p) - v(vin_p)
meas tran diff_n avg error_n from=9u to=10u
meas tran diff_p avg error_p from=9u to=10u
meas tran sel_n avg v(xdut_n.sel) from=9u to=10u
meas tran sel_p avg v(xdut_p.sel) from=9u to=10u

* check the selected pair before reporting
meas tran supply avg v(vdd) from=9u to=10u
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
