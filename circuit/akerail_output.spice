* Akerail output stage
.subckt akerail_output VDD VSS OUTN OUTP SEL SELB PD PDB NBIAS NCAS PBIAS PCAS VOUT CHOP CHOPB

* steering switches
* small switches keep the charge injected at a hand-over low
xtna_n OUTN SEL A VSS sg13_hv_nmos w=1u l=0.45u
xtna_p OUTN SELB A VDD sg13_hv_pmos w=2u l=0.4u
xtnk_n OUTN SELB PARK VSS sg13_hv_nmos w=1u l=0.45u
xtnk_p OUTN SEL PARK VDD sg13_hv_pmos w=2u l=0.4u
xtpa_n OUTP SELB A VSS sg13_hv_nmos w=1u l=0.45u
xtpa_p OUTP SEL A VDD sg13_hv_pmos w=2u l=0.4u
xtpk_n OUTP SEL PARK VSS sg13_hv_nmos w=1u l=0.45u
xtpk_p OUTP SELB PARK VDD sg13_hv_pmos w=2u l=0.4u

* park node
* one eighth of MP at 20 uA, the most a stage can deliver, so PARK sits at the quiescent level of A
xpark PARK PARK VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
* four NBIAS units for 20 uA
xparksink PARK NBIAS VSS VSS sg13_hv_nmos w=16u l=10u ng=2

* drive branch source into A
* two PBIAS units for 10 uA, gm/ID about 5 for matching with the sink below
xsrc srca PBIAS VDD VDD sg13_hv_pmos w=28u l=5u ng=4
* wide for a VDsat near 0.18 V, as node A sits 0.67 V below VDD at ff, 125 C
xsrccas A PCAS src VDD sg13_hv_pmos w=40u l=1u ng=4

* floating class-AB source between A and B
* half the stack replicas at 5 uA each, so both see the stack current density
xfp B VFP A A sg13_hv_pmos w=16u l=1u ng=2
xfn A VFN B VSS sg13_hv_nmos w=5u l=1u

* drive branch sink from B
* The sink copies a replica of the source rather than NBIAS, because any difference
* between source and sink must come from the selected stage and reads as offset.
xrefsrc srcb PBIAS VDD VDD sg13_hv_pmos w=28u l=5u ng=4
xrefsrccas ref PCAS refsrc VDD sg13_hv_pmos w=40u l=1u ng=4
* wide-swing mirror with its own cascode bias, which sets the VDS of both sides alike
* NCAS would leave the sink 0.6 V, more than node B has to give at ff, 125 C.
xrefcas ref casdrive refsink VSS sg13_hv_nmos w=16u l=1u ng=2
* PBIAS unit, 5 uA
xcasdrivesrc casdrive PBIAS VDD VDD sg13_hv_pmos w=14u l=5u ng=2
* W/L 0.4 sets the sink VDS about 70 mV above its VDsat under the cascode
xcasdrive casdrive casdrive VSS VSS sg13_hv_nmos w=4u l=10u
* 320 um2 at gm/ID about 6, VDsat 0.28 V at ff, 125 C
xrefsink sinkb ref VSS VSS sg13_hv_nmos w=32u l=10u ng=2
xsinkcas B casdrive sink VSS sg13_hv_nmos w=16u l=1u ng=2
xsink sinka ref VSS VSS sg13_hv_nmos w=32u l=10u ng=2

* drive-branch chopper
* Exchanges the source with its replica and the sink with its diode, so that their
* mismatch, which the selected stage must supply, changes sign with CHOP.
* PMOS switches alone near VDD and NMOS alone near VSS; each carries 10 uA under a
* cascode, so its drop of a few millivolts moves no current.
xchsrc1 srca CHOP src VDD sg13_hv_pmos w=4u l=0.4u
xchsrc2 srcb CHOP refsrc VDD sg13_hv_pmos w=4u l=0.4u
xchsrc3 srca CHOPB refsrc VDD sg13_hv_pmos w=4u l=0.4u
xchsrc4 srcb CHOPB src VDD sg13_hv_pmos w=4u l=0.4u
xchsink1 sinka CHOPB sink VSS sg13_hv_nmos w=4u l=0.45u
xchsink2 sinkb CHOPB refsink VSS sg13_hv_nmos w=4u l=0.45u
xchsink3 sinka CHOP refsink VSS sg13_hv_nmos w=4u l=0.45u
xchsink4 sinkb CHOP sink VSS sg13_hv_nmos w=4u l=0.45u

* gate stack for the floating PMOS
* MP replica at one sixteenth of MP, so MP idles at 16 x 10 uA
xrepp stackp stackp VDD VDD sg13_hv_pmos w=4u l=0.5u
xrepfp VFP VFP stackp stackp sg13_hv_pmos w=32u l=1u ng=4
* two NBIAS units for 10 uA
xstackp VFP NBIAS VSS VSS sg13_hv_nmos w=8u l=10u

* gate stack for the floating NMOS
* MN replica at one sixteenth of MN
xrepn stackn stackn VSS VSS sg13_hv_nmos w=3u l=0.5u
xrepfn VFN VFN stackn VSS sg13_hv_nmos w=10u l=1u ng=2
* two PBIAS units for 10 uA
xstackn VFN PBIAS VDD VDD sg13_hv_pmos w=28u l=5u ng=4

* output devices
* W/L 128 sources 0.65 mA at VOUT = 2.8 V, ss, 3.0 V, 125 C with VSG near 1.7 V
* Kept this narrow so that its VSG holds node A at least 0.67 V below VDD at ff, 125 C, room for the drive cascodes.
xmp VOUT A VDD VDD sg13_hv_pmos w=64u l=0.5u ng=16
* W/L 96 sinks 0.65 mA at VOUT = 0.2 V with VGS near 1.2 V at ss, 125 C, and keeps B 0.6 V above VSS at ff, 125 C
xmn VOUT B VSS VSS sg13_hv_nmos w=48u l=0.5u ng=16

* Miller capacitors
* 2 x 4.1 pF holds the phase margin above 60 deg with the narrower MP and MN, unity gain near 1.5 MHz
xcca VOUT A cap_cmim w=52u l=52u
xccb VOUT B cap_cmim w=52u l=52u

* power-down clamps
xpda A PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xpdb B PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xpdfp VFP PDB VDD VDD sg13_hv_pmos w=1u l=0.4u
xpdfn VFN PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xpdref ref PD VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends akerail_output
