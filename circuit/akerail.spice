* Akerail buffer
.subckt akerail VDD VSS IBIAS PD VIN VFB VOUT

* bias and power-down
xbias VDD VSS IBIAS PD PDB NBIAS NCAS PBIAS PCAS NTAIL PTAIL akerail_bias

* input stages
xstage_n VDD VSS VIN VFB OUTN NBIAS NCAS PBIAS PCAS NTAIL PTAIL akerail_stage_n
xstage_p VDD VSS VIN VFB OUTP NBIAS NCAS PBIAS PCAS NTAIL PTAIL akerail_stage_p

* level detector
xdetector VDD VSS VIN PD PDB NTAIL SEL SELB akerail_detector

* steering and class-AB output
xoutput VDD VSS OUTN OUTP SEL SELB PD PDB NBIAS NCAS PBIAS PCAS VOUT akerail_output

* estimated wire loads between blocks
* OUTN and OUTP run about 150 um to the switches, SEL and SELB about 100 um beside them
xwoutn OUTN VSS cparasitic c=30f
xwoutp OUTP VSS cparasitic c=30f
xwsel SEL VSS cparasitic c=20f
xwselb SELB VSS cparasitic c=20f
* coupling of SEL into the stage outputs where the lines run side by side
xcsel_n SEL OUTN cparasitic c=2f
xcsel_p SELB OUTP cparasitic c=2f
xwvin VIN VSS cparasitic c=40f
xwvfb VFB VSS cparasitic c=40f
xwnbias NBIAS VSS cparasitic c=50f
xwncas NCAS VSS cparasitic c=50f
xwpbias PBIAS VSS cparasitic c=50f
xwpcas PCAS VSS cparasitic c=50f
xwntail NTAIL VSS cparasitic c=30f
xwptail PTAIL VSS cparasitic c=30f
xwpd PD VSS cparasitic c=20f
xwpdb PDB VSS cparasitic c=20f
.ends akerail
