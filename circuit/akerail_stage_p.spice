* Akerail PMOS-input stage
.subckt akerail_stage_p VDD VSS INP INN OUT NBIAS NCAS PBIAS PCAS NTAIL PTAIL

* tail
* four PTAIL units for 20 uA
xtail tail PTAIL VDD VDD sg13_hv_pmos w=72u l=1u ng=8

* input pair
* n-well on the common source to remove body effect at the top of the range
* 60 um2 per device for offset, W/L 15 for gm about 85 uS at 10 uA like the NMOS pair
xin1 fold1 INP tail tail sg13_hv_pmos w=30u l=2u ng=3
xin2 fold2 INN tail tail sg13_hv_pmos w=30u l=2u ng=3

* folding sinks
* five NBIAS units for 25 uA, 200 um2 at gm/ID about 4 for matching
xsnk1 fold1 NBIAS VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xsnk2 fold2 NBIAS VSS VSS sg13_hv_nmos w=20u l=10u ng=2

* NMOS cascodes
* NCAS unit density at the 15 uA idle current
xcasn1 OUT NCAS fold1 VSS sg13_hv_nmos w=12u l=1u ng=2
xcasn2 mirror NCAS fold2 VSS sg13_hv_nmos w=12u l=1u ng=2

* wide-swing PMOS mirror
* PCAS unit density at the 25 uA of a cut-off pair, wide for a low VDsat at PARK
xcasp1 OUT PCAS source1 VDD sg13_hv_pmos w=90u l=1u ng=9
xcasp2 mirror PCAS source2 VDD sg13_hv_pmos w=90u l=1u ng=9
* sized like the NMOS stage's folding sources, 350 um2, for the 25 uA of a cut-off pair
* at the PBIAS density, so PCAS sets their VSD
xmir1 source1 mirror VDD VDD sg13_hv_pmos w=70u l=5u ng=10
xmir2 source2 mirror VDD VDD sg13_hv_pmos w=70u l=5u ng=10

.ends akerail_stage_p
