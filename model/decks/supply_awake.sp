Akerail supply current awake

* buffer with no load
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0
vin vin 0 1.0
xdut vdd 0 ibias pd vin vout vout akerail

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut.outn)={vdd-0.8} v(xdut.outp)={vdd-0.8}

.control
set wr_singlescale
set wr_vecnames

* take the current from a transient, as the operating point can leave a latch undecided
tran 10n 3u 0 10n
let idd = -i(vdd)
let vibias = v(ibias)
wrdata supply_awake.txt idd vibias
.endc
.end
