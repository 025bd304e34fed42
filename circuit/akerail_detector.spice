* Akerail level detector
.subckt akerail_detector VDD VSS VIN PD PDB NTAIL SEL SELB

* Divide VDD for GREF
* wide so that its drop moves GREF by under 2 mV
xmtop TOP PD VDD VDD sg13_hv_pmos w=10u l=0.5u
* four equal units of 51 um, 5 uA at 3.3 V and 27 C
xr1 TOP R1 VSS rhigh w=0.5u l=51u
xr2 R1 GREF VSS rhigh w=0.5u l=51u
xr3 GREF R3 VSS rhigh w=0.5u l=51u
xr4 R3 VSS VSS rhigh w=0.5u l=51u
* 0.3 pF, a compromise between kickback and GREF restart after power-down
xcref GREF VSS cap_cmim w=14u l=14u

* Compare VIN with GREF
* two NTAIL units for 10 uA, drawn as two devices
xmtail_a TAIL NTAIL VSS VSS sg13_hv_nmos w=5u l=1u
xmtail_b TAIL NTAIL VSS VSS sg13_hv_nmos w=5u l=1u
* 40 um2 per side keeps the offset sigma near 1 mV
xmin VINT VIND TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
xmref REFT GREF TAIL VSS sg13_hv_nmos w=20u l=2u ng=2
* VIN through two divider units, about 330 kOhm
* In gmin stepping VIN, fed from its source, came up long before GREF, and the comparator
* latched on the wrong side of GREF. Behind this resistor VIN lags as GREF does.
xrvin1 VIN VINM VSS rhigh w=0.5u l=51u
xrvin2 VINM VIND VSS rhigh w=0.5u l=51u
* five 1 um fingers, short and small so the released load node slews fast
xmdiodein VINT VINT VDD VDD sg13_hv_pmos w=5u l=0.5u ng=5
xmdioderef REFT REFT VDD VDD sg13_hv_pmos w=5u l=0.5u ng=5
* eighteen fingers against the diode's five, degenerated below, for 19 mV to 61 mV of static hysteresis
xmcrossin VINT REFT SIN VDD sg13_hv_pmos w=18u l=0.5u ng=18
xmcrossref REFT VINT SREF VDD sg13_hv_pmos w=18u l=0.5u ng=18
* about 9 kOhm each, rppd for its low temperature coefficient
* The degeneration caps the feedback devices' gain at high current, so the loads have a single
* state while the node loads of gmin stepping exceed the tail current. Undegenerated, the pair
* latched at random there, and no operating point was found at VIN 0.2 V to 1.0 V at ff_cold.
xrdegin VDD SIN VSS rppd w=0.5u l=17.4u
xrdegref VDD SREF VSS rppd w=0.5u l=17.4u

* Convert to a single-ended output
* two fingers, 0.4 of the diode current, to keep the block near 20 uA
xmoutp OUT VINT VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
xmmirp MIR REFT VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
* long enough to match, small gate load on the fast node
xmmirn MIR MIR VSS VSS sg13_hv_nmos w=2u l=2u
xmoutn OUT MIR VSS VSS sg13_hv_nmos w=2u l=2u

* Buffer SEL and SELB
* small to keep the load on OUT low
xmselbp SELB OUT VDD VDD sg13_hv_pmos w=2u l=0.5u
xmselbn SELB OUT VSS VSS sg13_hv_nmos w=1u l=0.5u
* twice the first stage for the transmission gate load
xmselp SEL SELB VDD VDD sg13_hv_pmos w=4u l=0.5u
xmseln SEL SELB VSS VSS sg13_hv_nmos w=2u l=0.5u

* Hold a defined state in power-down
* The loads are pulled to VDD and OUT to VSS, so SEL is low and SELB high.
* minimum switches, nothing fights them in power-down
xmgrefoff GREF PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xminoff VINT PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xmrefoff REFT PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xmmiroff MIR PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xmoutoff OUT PD VSS VSS sg13_hv_nmos w=1u l=0.5u

.ends akerail_detector
