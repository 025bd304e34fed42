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
* three PBIAS units for 15 uA, gm/ID about 5 for matching with the sink below
* The 15 uA also carries a compensation capacitor's current while the output slews.
xsrc srca PBIAS VDD VDD sg13_hv_pmos w=42u l=5u ng=6
* wide for a VDsat near 0.18 V, as node A sits 0.67 V below VDD at ff, 125 C
xsrccas A PCAS src VDD sg13_hv_pmos w=60u l=1u ng=6

* floating class-AB source between A and B
* one and a half stack replicas at 7.5 uA each, so both see the stack current density
* Near weak inversion at 0.16 uA/um (PMOS) and 0.5 uA/um (NMOS), their gate voltages move
* little as the split between them changes. That holds MP and MN near 105 uA when the other
* one drives hard, and keeps A and B clear of the drive cascodes at the rails. Much wider,
* xfn's impact ionization current to the substrate gives node A a net negative conductance
* at ff, where the split is most uneven.
xfp B VFP A A sg13_hv_pmos w=48u l=1u ng=6
xfn A VFN B VSS sg13_hv_nmos w=15u l=1u ng=2

* drive branch sink from B
* The sink copies a replica of the source rather than NBIAS, because any difference
* between source and sink must come from the selected stage and reads as offset.
xrefsrc srcb PBIAS VDD VDD sg13_hv_pmos w=42u l=5u ng=6
xrefsrccas ref PCAS refsrc VDD sg13_hv_pmos w=60u l=1u ng=6
* wide-swing mirror with its own cascode bias, which sets the VDS of both sides alike
* NCAS would leave the sink 0.6 V, more than node B has to give at ff, 125 C.
* The cascodes are narrow enough that their VGS splits the headroom under B about evenly
* between sink and cascode, 50 mV of saturation each at VOUT = VDD-0.2 V, ff, 125 C.
xrefcas ref casdrive refsink VSS sg13_hv_nmos w=20u l=1u ng=2
* PBIAS unit, 5 uA
xcasdrivesrc casdrive PBIAS VDD VDD sg13_hv_pmos w=14u l=5u ng=2
* W/L 0.4 sets the sink VDS about 70 mV above its VDsat under the cascode
xcasdrive casdrive casdrive VSS VSS sg13_hv_nmos w=4u l=10u
* 480 um2 at gm/ID about 6, VDsat 0.28 V at ff, 125 C
xrefsink sinkb ref VSS VSS sg13_hv_nmos w=48u l=10u ng=2
xsinkcas B casdrive sink VSS sg13_hv_nmos w=20u l=1u ng=2
xsink sinka ref VSS VSS sg13_hv_nmos w=48u l=10u ng=2

* drive-branch chopper
* Exchanges the source with its replica and the sink with its diode, so that their
* mismatch, which the selected stage must supply, changes sign with CHOP.
* PMOS switches alone near VDD and NMOS alone near VSS; each carries 15 uA under a
* cascode, so its drop of a few millivolts moves no current.
xchsrc1 srca CHOP src VDD sg13_hv_pmos w=6u l=0.4u
xchsrc2 srcb CHOP refsrc VDD sg13_hv_pmos w=6u l=0.4u
xchsrc3 srca CHOPB refsrc VDD sg13_hv_pmos w=6u l=0.4u
xchsrc4 srcb CHOPB src VDD sg13_hv_pmos w=6u l=0.4u
xchsink1 sinka CHOPB sink VSS sg13_hv_nmos w=6u l=0.45u
xchsink2 sinkb CHOPB refsink VSS sg13_hv_nmos w=6u l=0.45u
xchsink3 sinka CHOP refsink VSS sg13_hv_nmos w=6u l=0.45u
xchsink4 sinkb CHOP sink VSS sg13_hv_nmos w=6u l=0.45u

* gate stack for the floating PMOS
* MP replica at 1/32 of MP on 5 uA, so MP idles near 155 uA
xrepp stackp stackp VDD VDD sg13_hv_pmos w=2u l=0.5u
xrepfp VFP VFP stackp stackp sg13_hv_pmos w=32u l=1u ng=4
* 5 uA from the sink's gate line, a third of a sink's W/L
* Fed from ref rather than NBIAS, which comes up about 0.2 us before the sink at wake-up.
* The floating PMOS would then charge B with nothing to pull it down, and MN would drag
* VOUT 0.15 V low.
xstackp VFP ref VSS VSS sg13_hv_nmos w=8u l=5u

* gate stack for the floating NMOS
* MN replica at 1/23 of MN on 5 uA
* MN runs at far higher VDS than its diode replica, so this smaller ratio meets MP's current.
xrepn stackn stackn VSS VSS sg13_hv_nmos w=2.1u l=0.5u
xrepfn VFN VFN stackn VSS sg13_hv_nmos w=10u l=1u ng=2
* PBIAS unit, 5 uA
xstackn stackcas PBIAS VDD VDD sg13_hv_pmos w=14u l=5u ng=2
* PCAS unit density at 5 uA
* The cascode holds VFN down until PCAS is up, as ref holds VFP. PBIAS comes up first, and
* without it the floating NMOS pulled A down ahead of B, and VOUT rose 0.3 V at a wake to a
* level below mid-supply.
xstackncas VFN PCAS stackcas VDD sg13_hv_pmos w=8u l=1u

* output devices
* W/L 128 sources 0.65 mA at VOUT = 2.8 V, ss, 3.0 V, 125 C with VSG near 1.7 V
* Kept this narrow so that its VSG holds node A at least 0.67 V below VDD at ff, 125 C, room for the drive cascodes.
xmp VOUT A VDD VDD sg13_hv_pmos w=64u l=0.5u ng=16
* W/L 96 sinks 0.65 mA at VOUT = 0.2 V with VGS near 1.2 V at ss, 125 C, and keeps B 0.6 V above VSS at ff, 125 C
xmn VOUT B VSS VSS sg13_hv_nmos w=48u l=0.5u ng=16

* compensation capacitors
* Most of the Miller current returns through the drive cascodes (src, sink) rather than
* straight into A and B. The cascode sources are low-impedance nodes, so the output pole
* moves well above the unity-gain frequency and 4.5 pF in all keeps the phase margin near 70 deg.
* Each cascode capacitor's share, 2 pF times the slew rate, stays under the 15 uA of its branch.
xcca VOUT src cap_cmim w=36u l=36u
xccb VOUT sink cap_cmim w=36u l=36u
* Small direct parts damp a resonance of the output devices with the cascodes near 50 MHz,
* which leaves under 10 dB of gain margin at VOUT = 0.2 V without them.
xcma VOUT A cap_cmim w=14u l=14u
xcmb VOUT B cap_cmim w=14u l=14u

* power-down clamps
xpda A PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xpdb B PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xpdfp VFP PDB VDD VDD sg13_hv_pmos w=1u l=0.4u
xpdfn VFN PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xpdref ref PD VSS VSS sg13_hv_nmos w=1u l=0.45u
* Hold src and sink near their awake levels, so that the wake does not recharge the
* compensation capacitors through the 15 uA branch.
xpdsrc src PDB VDD VDD sg13_hv_pmos w=1u l=0.4u
xpdsink sink PD VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends akerail_output
