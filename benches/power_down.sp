Akerail power-down current
.include circuit/akerail.spice

* supply, bias off and power-down asserted
vdd vdd 0 {vdd}
ibias vdd ibias 0
vpd pd 0 {vdd}
vsrc src 0 {vdd/2}
rsrc src vin 10k

* ladder load to mid-supply, not counted in the supply current
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.control
tran 5n 10u 0 5n
meas tran supply avg i(vdd) from=9u to=10u
let ipd_na = -supply * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
