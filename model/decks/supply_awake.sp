Akerail supply current awake

* buffer with no load
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vin vin 0 1.0
xdut vdd 0 ibias pd vin vout vout 0 akerail

.control
set wr_singlescale
set wr_vecnames

* take the current from a transient that starts in power-down
* The operating point converges in power-down at every corner, and with PD low it did not
* once the choppers were in.
tran 10n 8u 0 10n
let idd = -i(vdd)
let vibias = v(ibias)
wrdata supply_awake.txt idd vibias
.endc
.end
