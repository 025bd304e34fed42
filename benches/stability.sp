Akerail loop stability with each pair selected
.include circuit/akerail.spice

* supply
vdd vdd 0 {vdd}
vpd pd 0 0
vmid mid 0 {vdd/2}

* four operating points: two for each pair
.param vin_n1={vdd/2 + 0.15} vin_n2={vdd - 0.2} vin_p1={vdd/2 - 0.15} vin_p2=0.2

* loop opened at VFB: 1 GH closes it in DC, 1 F injects the test signal
ibias_n1 vdd ibias_n1 10u
vsrc_n1 vin_n1 0 {vin_n1}
xdut_n1 vdd 0 ibias_n1 pd vin_n1 vfb_n1 vout_n1 akerail
lbreak_n1 vout_n1 vfb_n1 1g
cbreak_n1 vfb_n1 drive 1
rload_n1 vout_n1 mid 2k
cload_n1 vout_n1 0 100p

ibias_n2 vdd ibias_n2 10u
vsrc_n2 vin_n2 0 {vin_n2}
xdut_n2 vdd 0 ibias_n2 pd vin_n2 vfb_n2 vout_n2 akerail
lbreak_n2 vout_n2 vfb_n2 1g
cbreak_n2 vfb_n2 drive 1
rload_n2 vout_n2 mid 2k
cload_n2 vout_n2 0 100p

ibias_p1 vdd ibias_p1 10u
vsrc_p1 vin_p1 0 {vin_p1}
xdut_p1 vdd 0 ibias_p1 pd vin_p1 vfb_p1 vout_p1 akerail
lbreak_p1 vout_p1 vfb_p1 1g
cbreak_p1 vfb_p1 drive 1
rload_p1 vout_p1 mid 2k
cload_p1 vout_p1 0 100p

ibias_p2 vdd ibias_p2 10u
vsrc_p2 vin_p2 0 {vin_p2}
xdut_p2 vdd 0 ibias_p2 pd vin_p2 vfb_p2 vout_p2 akerail
lbreak_p2 vout_p2 vfb_p2 1g
cbreak_p2 vfb_p2 drive 1
rload_p2 vout_p2 mid 2k
cload_p2 vout_p2 0 100p

vdrive drive 0 0 ac 1

* hold the detector state that each point needs
.nodeset v(xdut_n1.sel)={vdd} v(xdut_n2.sel)={vdd} v(xdut_p1.sel)=0 v(xdut_p2.sel)=0

* start the stage outputs near node A so that the operating point converges
.nodeset v(xdut_n1.outn)={vdd-0.8} v(xdut_n1.outp)={vdd-0.8} v(xdut_n2.outn)={vdd-0.8} v(xdut_n2.outp)={vdd-0.8} v(xdut_p1.outn)={vdd-0.8} v(xdut_p1.outp)={vdd-0.8} v(xdut_p2.outn)={vdd-0.8} v(xdut_p2.outp)={vdd-0.8}

.control
op
let supply = v(vdd)
set supply = "$&supply"
let sel_n1 = v(xdut_n1.sel)
let sel_n2 = v(xdut_n2.sel)
let sel_p1 = v(xdut_p1.sel)
let sel_p2 = v(xdut_p2.sel)
set sel_n1 = "$&sel_n1"
set sel_n2 = "$&sel_n2"
set sel_p1 = "$&sel_p1"
set sel_p2 = "$&sel_p2"
echo "sel_n1_v = $sel_n1"
echo "sel_n2_v = $sel_n2"
echo "sel_p1_v = $sel_p1"
echo "sel_p2_v = $sel_p2"

* loop gain of each point, with the operating point written beside it
ac dec 20 100 1g
set wr_singlescale
set wr_vecnames
let vdd = 0 * real(frequency) + $supply

let gain = -v(vout_n1) / v(vfb_n1)
let re = real(gain)
let im = imag(gain)
let sel = 0 * real(frequency) + $sel_n1
wrdata stab_n1.txt re im sel vdd

let gain = -v(vout_n2) / v(vfb_n2)
let re = real(gain)
let im = imag(gain)
let sel = 0 * real(frequency) + $sel_n2
wrdata stab_n2.txt re im sel vdd

let gain = -v(vout_p1) / v(vfb_p1)
let re = real(gain)
let im = imag(gain)
let sel = 0 * real(frequency) + $sel_p1
wrdata stab_p1.txt re im sel vdd

let gain = -v(vout_p2) / v(vfb_p2)
let re = real(gain)
let im = imag(gain)
let sel = 0 * real(frequency) + $sel_p2
wrdata stab_p2.txt re im sel vdd
.endc
.end
