* Akerail PMOS-input stage
.subckt akerail_stage_p VDD VSS INP INN OUT NBIAS NCAS PBIAS PCAS NTAIL PTAIL CHOP CHOPB

* tail
* four PTAIL units for 20 uA
xtail tail PTAIL VDD VDD sg13_hv_pmos w=72u l=1u ng=8

* input chopper
* Exchanges the pair's gates with CHOP. The gates draw no current, so small gates do;
* transmission gates because INP runs from 0.2 V to 1.9 V.
xchin1n INP CHOPB gate1 VSS sg13_hv_nmos w=2u l=0.45u
xchin1p INP CHOP gate1 VDD sg13_hv_pmos w=4u l=0.4u
xchin2n INN CHOPB gate2 VSS sg13_hv_nmos w=2u l=0.45u
xchin2p INN CHOP gate2 VDD sg13_hv_pmos w=4u l=0.4u
xchin3n INN CHOP gate1 VSS sg13_hv_nmos w=2u l=0.45u
xchin3p INN CHOPB gate1 VDD sg13_hv_pmos w=4u l=0.4u
xchin4n INP CHOP gate2 VSS sg13_hv_nmos w=2u l=0.45u
xchin4p INP CHOPB gate2 VDD sg13_hv_pmos w=4u l=0.4u

* input pair
* n-well on the common source to remove body effect at the top of the range
* 60 um2 per device for offset, W/L 15 for gm about 85 uS at 10 uA like the NMOS pair
xin1 fold1 gate1 tail tail sg13_hv_pmos w=30u l=2u ng=3
xin2 fold2 gate2 tail tail sg13_hv_pmos w=30u l=2u ng=3

* folding sinks
* five NBIAS units for 25 uA, 200 um2 at gm/ID about 4 for matching
xsnk1 fold1 NBIAS VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xsnk2 fold2 NBIAS VSS VSS sg13_hv_nmos w=20u l=10u ng=2

* NMOS cascodes
* NCAS unit density at the 15 uA idle current
xcasn1 branch1 NCAS fold1 VSS sg13_hv_nmos w=12u l=1u ng=2
xcasn2 branch2 NCAS fold2 VSS sg13_hv_nmos w=12u l=1u ng=2

* wide-swing PMOS mirror
* PCAS unit density at the 25 uA of a cut-off pair, wide for a low VDsat at PARK
xcasp1 branch1 PCAS source1 VDD sg13_hv_pmos w=90u l=1u ng=9
xcasp2 branch2 PCAS source2 VDD sg13_hv_pmos w=90u l=1u ng=9
* sized like the NMOS stage's folding sources, 350 um2, for the 25 uA of a cut-off pair
* at the PBIAS density, so PCAS sets their VSD
xmir1 source1 mirror VDD VDD sg13_hv_pmos w=70u l=5u ng=10
xmir2 source2 mirror VDD VDD sg13_hv_pmos w=70u l=5u ng=10

* output chopper
* Makes branch1 or branch2 the output and the other the mirror's diode.
* Wider than the input chopper, as the output switches carry the slewing current and the
* diode switch sits inside the mirror's loop, where its resistance must stay well under 1/gm.
xchout1n branch1 CHOPB OUT VSS sg13_hv_nmos w=4u l=0.45u
xchout1p branch1 CHOP OUT VDD sg13_hv_pmos w=8u l=0.4u
xchout2n branch2 CHOPB mirror VSS sg13_hv_nmos w=4u l=0.45u
xchout2p branch2 CHOP mirror VDD sg13_hv_pmos w=8u l=0.4u
xchout3n branch2 CHOP OUT VSS sg13_hv_nmos w=4u l=0.45u
xchout3p branch2 CHOPB OUT VDD sg13_hv_pmos w=8u l=0.4u
xchout4n branch1 CHOP mirror VSS sg13_hv_nmos w=4u l=0.45u
xchout4p branch1 CHOPB mirror VDD sg13_hv_pmos w=8u l=0.4u

.ends akerail_stage_p
