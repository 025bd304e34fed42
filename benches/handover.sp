Akerail hand-over between the input pairs
.include circuit/akerail.spice

* supply, then bias, ramped from zero before the input ramp starts
* At ff, 3.6 V, -20 C with wcs passives no operating point at full supply converged.
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 0 2u 10u)
vpd pd 0 0

* input ramp rail to rail in 10 us and back in 10 us
vsrc src 0 pwl(0 0 5u 0 15u {vdd} 25u 0 28u 0)
rsrc src vin 10k

* ladder load to mid-supply
vmid mid 0 {vdd/2}
rload vout mid 2k
cload vout 0 100p
xdut vdd 0 ibias pd vin vout vout akerail

.control
tran 5n 28u 0 5n

* park node stays near its operating point while a stage is parked
meas tran park_min_v min v(xdut.xoutput.park) from=5u to=28u
meas tran park_max_v max v(xdut.xoutput.park) from=5u to=28u

* waveforms for the post script
set wr_singlescale
set wr_vecnames
let sel = v(xdut.sel)
let vin = v(vin)
let vout = v(vout)
let vdd = v(vdd)
let src = v(src)
wrdata handover.txt vin vout sel vdd src
.endc
.end
