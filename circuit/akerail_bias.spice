* Akerail bias network
.subckt akerail_bias VDD VSS IBIAS PD PDB NBIAS NCAS PBIAS PCAS NTAIL PTAIL

* Invert PD
* Four times the size the switch gates need for speed. Every MOS gate loads PDB with the
* gmin of its own internal gate node during gmin stepping, and a weaker inverter let PDB sag
* to 1.1 V there, turning the power-down clamps half on.
xmpinv PDB PD VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4
xmninv PDB PD VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4

* Take in the reference current
* PMOS because the pin sits above 2 V, where an NMOS switch fails at 3.0 V
* 2 um wide, its 60 mV drop at 10 uA only costs pin headroom
xmpass GATE PD IBIAS VDD sg13_hv_pmos w=2u l=0.5u
* minimum switch, holds the pin at VDD in power-down
xmpinup IBIAS PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
* replica of the NBIAS follower, same size and current
xmrepn GATE GATE NREF VSS sg13_hv_nmos w=20u l=2u ng=2
* two NBIAS units for 10 uA, drawn as two devices so each has its own mismatch
xmref_a NREF NREF VSS VSS sg13_hv_nmos w=4u l=10u
xmref_b NREF NREF VSS VSS sg13_hv_nmos w=4u l=10u

* Drive NBIAS
* The follower copies NREF onto the line and supplies the charge of the large gate load at wake.
* wide and moderate inversion for gm well above the diode's
xmfoln VDD GATE NBIAS VSS sg13_hv_nmos w=20u l=2u ng=2
* two NBIAS units for 10 uA, drawn as two devices
xmnbias_a NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=10u
xmnbias_b NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=10u

* Mirror into the PBIAS reference
* NBIAS unit, 5 uA
xmsinkp GATEP NREF VSS VSS sg13_hv_nmos w=4u l=10u
* replica of the PBIAS follower, n-well on its own source to remove body effect
xmrepp GATEP GATEP PREF PREF sg13_hv_pmos w=20u l=2u ng=2
* PBIAS unit, 70 um2 at gm/ID about 5 so the sources keep their VDsat near 0.31 V at ff, 125 C
xmpref PREF PREF VDD VDD sg13_hv_pmos w=14u l=5u ng=2

* Drive PBIAS
* copy of the replica, n-well on its own source
xmfolp VSS GATEP PBIAS PBIAS sg13_hv_pmos w=20u l=2u ng=2
* PBIAS unit
xmpbias PBIAS PBIAS VDD VDD sg13_hv_pmos w=14u l=5u ng=2

* Make NCAS
* PBIAS unit, 5 uA
xmsrcnc NCAS PREF VDD VDD sg13_hv_pmos w=14u l=5u ng=2
* W/L 1/8 sets the NBIAS sink VDS near 0.6 V under a cascode unit, tracking its VDsat
xmncas NCAS NCAS VSS VSS sg13_hv_nmos w=1u l=8u

* Make NTAIL
* PBIAS unit, 5 uA
xmsrcnt NTAIL PREF VDD VDD sg13_hv_pmos w=14u l=5u ng=2
* NTAIL unit
xmntail NTAIL NTAIL VSS VSS sg13_hv_nmos w=5u l=1u

* Make PCAS
* NBIAS unit, 5 uA
xmsinkpc PCAS NREF VSS VSS sg13_hv_nmos w=4u l=10u
* W/L 1/1.2 sets the PBIAS source VSD about 60 mV above its VDsat under a cascode unit,
* which leaves node A room for the cascode at ff, 125 C
xmpcas PCAS PCAS VDD VDD sg13_hv_pmos w=1u l=1.2u

* Make PTAIL
* NBIAS unit, 5 uA
xmsinkpt PTAIL NREF VSS VSS sg13_hv_nmos w=4u l=10u
* PTAIL unit
xmptail PTAIL PTAIL VDD VDD sg13_hv_pmos w=18u l=1u ng=2

* Clamp the lines in power-down
* narrow minimum-length switches for low leakage, wider on the two large lines
xmoffg GATE PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xmoffnr NREF PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xmoffnb NBIAS PD VSS VSS sg13_hv_nmos w=2u l=0.5u
xmoffnc NCAS PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xmoffnt NTAIL PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xmoffgp GATEP PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xmoffpr PREF PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xmoffpb PBIAS PDB VDD VDD sg13_hv_pmos w=2u l=0.5u
xmoffpc PCAS PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xmoffpt PTAIL PDB VDD VDD sg13_hv_pmos w=1u l=0.5u

.ends akerail_bias
