* Akerail NMOS-input stage
.subckt akerail_stage_n VDD VSS INP INN OUT NBIAS NCAS PBIAS PCAS NTAIL PTAIL

* tail
* four NTAIL units for 20 uA
xtail tail NTAIL VSS VSS sg13_hv_nmos w=20u l=1u ng=4

* input pair
* 80 um2 per device for offset, W/L 5 for gm about 85 uS at 10 uA
xin1 fold1 INP tail VSS sg13_hv_nmos w=20u l=4u ng=2
xin2 fold2 INN tail VSS sg13_hv_nmos w=20u l=4u ng=2

* folding sources
* five PBIAS units for 25 uA, 350 um2 at gm/ID about 5 for matching and headroom
xsrc1 fold1 PBIAS VDD VDD sg13_hv_pmos w=70u l=5u ng=10
xsrc2 fold2 PBIAS VDD VDD sg13_hv_pmos w=70u l=5u ng=10

* PMOS cascodes
* PCAS unit density at the 25 uA of a cut-off pair, wide for a low VDsat at node A
xcasp1 OUT PCAS fold1 VDD sg13_hv_pmos w=90u l=1u ng=9
xcasp2 mirror PCAS fold2 VDD sg13_hv_pmos w=90u l=1u ng=9

* wide-swing NMOS mirror
* NCAS unit density at 15 uA
xcasn1 OUT NCAS sink1 VSS sg13_hv_nmos w=12u l=1u ng=2
xcasn2 mirror NCAS sink2 VSS sg13_hv_nmos w=12u l=1u ng=2
* three NBIAS units, 120 um2, so NCAS sets their VDS
xmir1 sink1 mirror VSS VSS sg13_hv_nmos w=12u l=10u ng=2
xmir2 sink2 mirror VSS VSS sg13_hv_nmos w=12u l=10u ng=2

.ends akerail_stage_n
