v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@IBIAS @@PD @@VIN @@VFB @@VOUT @@POL @symname"
template="name=x1"
spice_sym_def=".include circuit/akerail.spice"
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 80 0 {}
L 4 -80 100 80 0 {}
L 4 -120 -80 -80 -80 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 0 -80 0 {}
L 4 -120 40 -80 40 {}
L 4 -120 80 -80 80 {}
L 4 0 -120 0 -50 {}
L 4 0 50 0 120 {}
L 4 80 0 120 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VIN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VFB dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=POL dir=in}
T {VIN} -75 -87 0 0 0.2 0.2 {}
T {VFB} -75 -47 0 0 0.2 0.2 {}
T {IBIAS} -75 -7 0 0 0.2 0.2 {}
T {PD} -75 33 0 0 0.2 0.2 {}
T {POL} -75 73 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {VOUT} 85 -17 0 0 0.2 0.2 {}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {@symname} -20 55 0 0 0.2 0.2 {}
