v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Akerail wake and step through the buffer symbol} -400 -320 0 0 0.5 0.5 {}
T {Each net is named after the buffer port that it feeds.} -400 -270 0 0 0.3 0.3 {}
T {PD is held high for 2 us with full supply and bias, so the polarity latch takes POL.} -400 -240 0 0 0.3 0.3 {}
C {akerail.sym} 600 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 600 -120 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 600 120 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=p3 lab=ibias}
C {devices/lab_pin.sym} 480 40 0 0 {name=p4 lab=pd}
C {devices/lab_pin.sym} 480 -80 0 0 {name=p5 lab=vin}
C {devices/lab_pin.sym} 480 -40 0 0 {name=p6 lab=vfb}
C {devices/lab_pin.sym} 720 0 0 1 {name=p7 lab=vout}
C {devices/lab_pin.sym} 480 80 0 0 {name=p8 lab=pol}
C {devices/vsource.sym} -380 200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -380 170 0 0 {name=p9 lab=vdd}
C {devices/gnd.sym} -380 230 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -280 200 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} -280 170 0 0 {name=p10 lab=vss}
C {devices/gnd.sym} -280 230 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -180 200 0 0 {name=Ibias value=10u}
C {devices/lab_pin.sym} -180 170 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} -180 230 0 0 {name=p12 lab=ibias}
C {devices/vsource.sym} -80 200 0 0 {name=Vpd value="pwl(0 \{vdd\} 2u \{vdd\} 2.01u 0)"}
C {devices/lab_pin.sym} -80 170 0 0 {name=p13 lab=pd}
C {devices/gnd.sym} -80 230 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 20 200 0 0 {name=Vpol value=\{pol*vdd\}}
C {devices/lab_pin.sym} 20 170 0 0 {name=p14 lab=pol}
C {devices/gnd.sym} 20 230 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 120 200 0 0 {name=Vsrc value="pwl(0 1.0 5u 1.0 5.01u \{vdd-1.0\})"}
C {devices/lab_pin.sym} 120 170 0 0 {name=p15 lab=src}
C {devices/gnd.sym} 120 230 0 0 {name=l5 lab=GND}
C {devices/res.sym} 220 200 0 0 {name=Rsrc value=10k m=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=p16 lab=src}
C {devices/lab_pin.sym} 220 230 0 0 {name=p17 lab=vin}
C {devices/vsource.sym} 820 200 0 0 {name=Vfb value=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=p18 lab=vout}
C {devices/lab_pin.sym} 820 230 0 0 {name=p19 lab=vfb}
C {devices/vsource.sym} 920 200 0 0 {name=Vmid value=\{vdd/2\}}
C {devices/lab_pin.sym} 920 170 0 0 {name=p20 lab=mid}
C {devices/gnd.sym} 920 230 0 0 {name=l6 lab=GND}
C {devices/res.sym} 1020 200 0 0 {name=Rload value=2k m=1}
C {devices/lab_pin.sym} 1020 170 0 0 {name=p21 lab=vout}
C {devices/lab_pin.sym} 1020 230 0 0 {name=p22 lab=mid}
C {devices/capa.sym} 1120 200 0 0 {name=Cload value=100p m=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=p23 lab=vout}
C {devices/gnd.sym} 1120 230 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} -400 320 0 0 {name=NGSPICE only_toplevel=true
value="
.param pol=0
.csparam polarity=\{pol\}
.csparam supply=\{vdd\}
.control
tran 5n 10u 0 20n
meas tran chop avg v(xdut.chop) from=9.5u to=10u
let error = v(vout) - v(vin)
meas tran low avg error from=4.5u to=5u
meas tran high avg error from=9.5u to=10u
let latch = chop gt supply / 2
echo \\"latch = $&latch\\"
if abs(latch - polarity) > 0.5
  echo \\"error: polarity latch holds $&latch with pol = $&polarity\\"
else
  let error_mv = max(abs(low), abs(high)) * 1e3
  echo \\"error_mv = $&error_mv\\"
end
.endc
"}
