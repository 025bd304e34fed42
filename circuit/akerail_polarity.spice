* Akerail polarity latch
.subckt akerail_polarity VDD VSS PD PDB POL CHOP CHOPB

* input gate, open while PD is high
xinn POL PD D VSS sg13_hv_nmos w=1u l=0.45u
xinp POL PDB D VDD sg13_hv_pmos w=2u l=0.4u

* storage pair
* pull-up on DB and pull-down on DF six times the opposing devices, so a supply ramp with
* PD low, and the gmin stepping of a DC operating point, settle at D low
* At twice the opposing width, gmin stepping left the latch at CHOP high in one stability
* point at tt on the extracted buffer.
xstorep DB D VDD VDD sg13_hv_pmos w=6u l=0.4u
xstoren DB D VSS VSS sg13_hv_nmos w=1u l=0.45u
xkeepp DF DB VDD VDD sg13_hv_pmos w=1u l=0.4u
xkeepn DF DB VSS VSS sg13_hv_nmos w=6u l=0.45u

* feedback gate, closed while PD is low
xholdn DF PDB D VSS sg13_hv_nmos w=1u l=0.45u
xholdp DF PD D VDD sg13_hv_pmos w=2u l=0.4u

* power-up skew, about 55 fF each
* A MOS gate on D is depleted at the very state it must hold, so the skew is MIM. With
* only the device race, a power-up by a supply step settled at CHOP high in the extracted
* buffer at ss_cold.
xcapd D VSS cap_cmim w=6u l=6u
xcapdb DB VDD cap_cmim w=6u l=6u

* switch gate drivers
* about 0.3 pF of chopper gates on each line; both lines one inverter from the storage pair
* Sized, like the PD inverter, to hold the lines at the rails against the gmin that gmin
* stepping puts on every switch gate. At a quarter of this, CHOPB sagged to 0.9 V, the
* crossed input switches shorted VIN to VOUT, and the operating point was lost.
xchopp CHOP DB VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
xchopn CHOP DB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
xchopbp CHOPB D VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
xchopbn CHOPB D VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4

.ends akerail_polarity
