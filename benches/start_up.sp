Akerail start-up from a supply ramp
.include circuit/akerail.spice

* supply ramp from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 0
emid mid 0 vdd 0 0.5

* buffer at 0.3 VDD
ibias_low vdd ibias_low 10u
elow src_low 0 vdd 0 0.3
rsrc_low src_low vin_low 10k
rload_low vout_low mid 2k
cload_low vout_low 0 100p
xdut_low vdd 0 ibias_low pd vin_low vout_low vout_low akerail

* buffer at 0.7 VDD
ibias_high vdd ibias_high 10u
ehigh src_high 0 vdd 0 0.7
rsrc_high src_high vin_high 10k
rload_high vout_high mid 2k
cload_high vout_high 0 100p
xdut_high vdd 0 ibias_high pd vin_high vout_high vout_high akerail

.control
tran 5n 20u 0 5n uic
let diff_low = v(vout_low) - v(vin_low)
let diff_high = v(vout_high) - v(vin_high)
meas tran error_low find diff_low at=20u
meas tran error_high find diff_high at=20u
let error_mv = max(abs(error_low), abs(error_high)) * 1000
echo "error_mv = $&error_mv"
.endc
.end
