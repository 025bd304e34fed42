* Akerail buffer
.subckt akerail VDD VSS IBIAS PD VIN VFB VOUT POL

* bias and power-down
xbias VDD VSS IBIAS PD PDB NBIAS NCAS PBIAS PCAS NTAIL PTAIL akerail_bias

* offset polarity, taken while PD is high
xpolarity VDD VSS PD PDB POL CHOP CHOPB akerail_polarity

* input stages
xstage_n VDD VSS VIN VFB OUTN NBIAS NCAS PBIAS PCAS NTAIL PTAIL CHOP CHOPB akerail_stage_n
xstage_p VDD VSS VIN VFB OUTP NBIAS NCAS PBIAS PCAS NTAIL PTAIL CHOP CHOPB akerail_stage_p

* level detector
xdetector VDD VSS VIN PD PDB NTAIL SEL SELB akerail_detector

* steering and class-AB output
xoutput VDD VSS OUTN OUTP SEL SELB PD PDB NBIAS NCAS PBIAS PCAS VOUT CHOP CHOPB akerail_output

* The wiring between the blocks is drawn and judged on the extraction of the whole buffer.
.ends akerail
