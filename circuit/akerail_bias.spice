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
* Its drain current then feeds the PTAIL diodes, so PTAIL needs no branch of its own. With the
* drain there its VDS is close to the replica's, and NBIAS sits within 3.2 mV of NREF.
* wide and moderate inversion for gm well above the diode's
xmfoln PTAIL GATE NBIAS VSS sg13_hv_nmos w=20u l=2u ng=2
* two NBIAS units for 10 uA, drawn as two devices
xmnbias_a NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=10u
xmnbias_b NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=10u

* Make PTAIL
* two PTAIL units for the follower's 10 uA
* The NBIAS charge runs through them at wake, so PTAIL dips until NBIAS has settled.
xmptail_a PTAIL PTAIL VDD VDD sg13_hv_pmos w=18u l=1u ng=2
xmptail_b PTAIL PTAIL VDD VDD sg13_hv_pmos w=18u l=1u ng=2

* Mirror into the PBIAS reference
* NBIAS unit, 5 uA
xmsinkp GATEP NREF VSS VSS sg13_hv_nmos w=4u l=10u
* replica of the PBIAS follower at half its current, n-well on its own source to remove body effect
xmrepp GATEP GATEP PREF PREF sg13_hv_pmos w=20u l=1u ng=2
* PBIAS unit, 70 um2 at gm/ID about 5 so the sources keep their VDsat near 0.31 V at ff, 125 C
xmpref PREF PREF VDD VDD sg13_hv_pmos w=14u l=5u ng=2

* Kick the PBIAS reference at wake
* PD's fall pulls GATEP and PREF down through these capacitors, which the 5 uA sink alone needs
* about 0.2 us to do at ss, 125 C. There they overshoot both nodes by about 0.3 V, and the diodes
* pull them back within 70 ns. At PD's rise they lift both nodes up to 0.55 V above VDD for up
* to 0.1 us, until the clamps and the drain junctions of xmpref and xmrepp take the charge.
xckp GATEP PD cap_cmim w=16u l=16u
xckr PREF PD cap_cmim w=16u l=16u

* Drive PBIAS
* 10 uA at W/L 40 for gm near weak inversion, as the 4 pF of source gates settle with C/gm
* L of 1 um leaves PBIAS within 1.2 mV of PREF at every corner.
* Its drain current then feeds the NTAIL diodes, so NTAIL needs no branch of its own.
xmfolp NTAIL GATEP PBIAS PBIAS sg13_hv_pmos w=40u l=1u ng=4
* two PBIAS units for 10 uA, drawn as two devices
xmpbias_a PBIAS PBIAS VDD VDD sg13_hv_pmos w=14u l=5u ng=2
xmpbias_b PBIAS PBIAS VDD VDD sg13_hv_pmos w=14u l=5u ng=2

* Make NTAIL
* two NTAIL units for the follower's 10 uA
* The PBIAS charge runs through them at wake and lifts NTAIL well above its level, which starts
* the comparator tail at once, so SEL is decided within a few ns of PD's fall.
xmntail_a NTAIL NTAIL VSS VSS sg13_hv_nmos w=5u l=1u
xmntail_b NTAIL NTAIL VSS VSS sg13_hv_nmos w=5u l=1u

* Make NCAS
* PBIAS unit, 5 uA
xmsrcnc NCAS PREF VDD VDD sg13_hv_pmos w=14u l=5u ng=2
* W/L 1/8 sets the NBIAS sink VDS near 0.6 V under a cascode unit, tracking its VDsat
xmncas NCAS NCAS VSS VSS sg13_hv_nmos w=1u l=8u

* Drive PCAS
* NBIAS unit, 5 uA
xmsinkpc GPC NREF VSS VSS sg13_hv_nmos w=4u l=10u
* replica of the PCAS follower, same size and current, n-well on its own source
xmrepc GPC GPC PCR PCR sg13_hv_pmos w=20u l=2u ng=2
* copy of the PCAS diode, puts PCR at the line's level
xmpcasr PCR PCR VDD VDD sg13_hv_pmos w=1u l=1.2u
* The follower pulls the several hundred um of cascode gate down at wake, which the diode's 5 uA
* took 0.5 us to do. L of 2 um keeps its DIBL from moving PCAS by more than 1.3 mV at any corner.
xmfolc VSS GPC PCAS PCAS sg13_hv_pmos w=20u l=2u ng=2
* W/L 1/1.2 sets the PBIAS source VSD about 60 mV above its VDsat under a cascode unit,
* which leaves node A room for the cascode at ff, 125 C
xmpcas PCAS PCAS VDD VDD sg13_hv_pmos w=1u l=1.2u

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
xmoffgc GPC PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xmoffcr PCR PDB VDD VDD sg13_hv_pmos w=1u l=0.5u

.ends akerail_bias
