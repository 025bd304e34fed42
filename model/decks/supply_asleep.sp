Akerail supply current in power-down

* buffer in power-down with the bias current off and no load
vdd vdd 0 {vdd}
ibias vdd ibias 0
vpd pd 0 {vdd}
vin vin 0 1.0
xdut vdd 0 ibias pd vin vout vout 0 akerail

.control
* leakage only, so the operating point is the settled state
op
let idd_asleep = -i(vdd)
echo "idd_asleep = $&idd_asleep"
.endc
.end
