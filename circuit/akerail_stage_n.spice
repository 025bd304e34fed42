* Akerail NMOS-input stage
.subckt akerail_stage_n VDD VSS INP INN OUT NBIAS NCAS PBIAS PCAS NTAIL PTAIL CHOP CHOPB

* tail
* four NTAIL units for 20 uA
xtail tail NTAIL VSS VSS sg13_hv_nmos w=20u l=1u ng=4

* input chopper
* Exchanges the pair's gates with CHOP. The gates draw no current, so small gates do;
* transmission gates because INP runs from 1.2 V to VDD-0.2 V.
xchin1n INP CHOPB gate1 VSS sg13_hv_nmos w=2u l=0.45u
xchin1p INP CHOP gate1 VDD sg13_hv_pmos w=4u l=0.4u
xchin2n INN CHOPB gate2 VSS sg13_hv_nmos w=2u l=0.45u
xchin2p INN CHOP gate2 VDD sg13_hv_pmos w=4u l=0.4u
xchin3n INN CHOP gate1 VSS sg13_hv_nmos w=2u l=0.45u
xchin3p INN CHOPB gate1 VDD sg13_hv_pmos w=4u l=0.4u
xchin4n INP CHOP gate2 VSS sg13_hv_nmos w=2u l=0.45u
xchin4p INP CHOPB gate2 VDD sg13_hv_pmos w=4u l=0.4u

* input pair
* 80 um2 per device for offset, W/L 5 for gm about 85 uS at 10 uA
xin1 fold1 gate1 tail VSS sg13_hv_nmos w=20u l=4u ng=2
xin2 fold2 gate2 tail VSS sg13_hv_nmos w=20u l=4u ng=2

* folding sources
* five PBIAS units for 25 uA, 350 um2 at gm/ID about 5 for matching and headroom
xsrc1 fold1 PBIAS VDD VDD sg13_hv_pmos w=70u l=5u ng=10
xsrc2 fold2 PBIAS VDD VDD sg13_hv_pmos w=70u l=5u ng=10

* PMOS cascodes
* PCAS unit density at the 25 uA of a cut-off pair, wide for a low VDsat at node A
xcasp1 branch1 PCAS fold1 VDD sg13_hv_pmos w=90u l=1u ng=9
xcasp2 branch2 PCAS fold2 VDD sg13_hv_pmos w=90u l=1u ng=9

* wide-swing NMOS mirror
* NCAS unit density at 15 uA
xcasn1 branch1 NCAS sink1 VSS sg13_hv_nmos w=12u l=1u ng=2
xcasn2 branch2 NCAS sink2 VSS sg13_hv_nmos w=12u l=1u ng=2
* three NBIAS units, 120 um2, so NCAS sets their VDS
xmir1 sink1 mirror VSS VSS sg13_hv_nmos w=12u l=10u ng=2
xmir2 sink2 mirror VSS VSS sg13_hv_nmos w=12u l=10u ng=2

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

.ends akerail_stage_n
