Design review
=============

The plan of Akerail was reviewed before any circuit was drawn, and a second set of cases
was raised later from the plan and the specification. This page keeps each failing case,
its severity, the fix and the test or run that covers it, with the result of that run
where one exists. The first two tables give the results of the landed schematic, from the
``signoff run signoff/akerail.toml`` report of that revision. The third names its runs and
says whether each figure comes from the schematic or the extracted layout. A further section
records the Miller fault's effect on the model and the cases met while the model was built.
The last sections cover the review of the landed buffer, the review of the polarity plan
and the breakdown of the offset and of its residual by block.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - MP and MN sized at the cold slow corner cannot source or sink the 0.65 mA that the
       ladder needs at 0.2 V from a rail when mobility halves at 125 C, and 0.8 mA at 3.6 V.
     - blocks static_error and function
     - MP is W/L 192 (96 um / 0.5 um) and MN W/L 128 (64 um / 0.5 um), sized at ss_hot
       with the gate drive below 1.4 V
     - static_error at every corner, against 25 mV. At ss_hot 0.35 mV, at ff_hot
       1.21 mV (the worst corner).
   * - 2
     - Wake-up budgeted with the mid-supply bandwidth, although MP is in triode at
       VIN = 2.8 V and the loop is several times slower there.
     - margin on wake_up
     - the large MP keeps the output stage gain up, and the bias lines are driven by
       followers. They settled within 0.43 us at ss_hot in a simulation of the bias
       block alone (schematic), made while sizing and not kept as a bench
     - wake_up at every corner, against 4 us. At ss_hot 1.05 us (the worst corner).
   * - 3
     - Offset budget short: folding sources at high gm/ID, and the drive branch source and
       sink from separate lines.
     - blocks offset_n and offset_p
     - folding sources and mirrors at gm/ID near 4 with 105 um2 to 200 um2 per device,
       pairs of 60 um2 to 80 um2, and a drive branch whose sink copies a replica of its
       source (see the design failures)
     - offset_n and offset_p, 50 seeds at -20 C and 125 C: offset_n 4.46 mV at 125 C and
       offset_p 5.67 mV at -20 C as mean plus 3 sigma, against 10 mV
   * - 4
     - Pair tails on the folding-source line sit at its 0.33 V saturation voltage and cut
       the NMOS pair off inside the hand-over window at ss_cold.
     - margin on handover_step
     - separate NTAIL and PTAIL lines at gm/ID near 12. In simulations of each stage
       alone (schematic), made while sizing and not kept as benches, the NMOS stage kept
       70 % of its gm down to 0.87 V at ss_cold and the PMOS stage up to 2.08 V
     - handover_step at every corner: one SEL transition each way at all five corners, step
       3.1 mV to 7.5 mV, worst at ff_hot. The crossings run is pending.
   * - 5
     - Stability points inside the hysteresis band or with the other pair selected would
       report the wrong pair's margin.
     - verification gap on phase_margin_n and phase_margin_p
     - points at GREF +/- 0.15 V, 0.2 V and VDD-0.2 V, outside the hysteresis band, so
       each has one SEL state. SEL is printed with each point and checked by the
       measurement, which gives no figure for a wrong SEL
     - phase_margin_n and phase_margin_p: 61.6 deg with the NMOS stage and 60.7 deg with the
       PMOS stage, both worst at ff_cold, against 50 deg
   * - 6
     - The hand-over step judged at nominal matching only.
     - verification gap on handover_step
     - the locked row handover_step_mismatch, 20 seeds at tt
     - handover_step_mismatch: 9.25 mV as mean plus 3 sigma over 20 samples, against 25 mV.
       The mismatch run at ss_cold is part of the
       pending crossings run.
   * - 7
     - A park diode at 10 uA lets a parked stage saturate on large steps.
     - margin on handover_step and slew
     - the park diode runs at 20 uA, and the handover bench prints the PARK node's range
     - handover and slew benches: PARK spans at most 94 mV over the whole ramp (2.74 V to
       2.83 V at ff_cold), so the parked stage stays in its output range. Slew is at least
       2.39 V/us (ss_hot)
   * - 8
     - The function bench at 80 us and a 5 ns step costs about four times the planned CPU.
     - CI time
     - eight steps of 5 us with 3 us of settling, and only the needed nodes written
     - CI wall time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Only static error would be checked on the extracted whole buffer, while the wiring
       between blocks (OUTN, OUTP, SEL, bias lines) can couple into node A and move the
       hand-over step.
     - verification gap on every row due on the layout
     - estimated wire loads on the inter-block nets, and SEL to stage output coupling,
       stayed in the top netlist until the layout existed. Every binding row except the
       offsets, the mismatch step and function_tt now runs on the flat extraction of the
       drawn buffer in signoff/akerail_top.toml
     - see row 5 of the third table
   * - 2
     - The wake-up bench would pass a buffer that never wakes, because the load holds the
       output at mid-supply and that is its own final value.
     - verification gap on wake_up
     - the wake measurement gives no figure unless the final output is within 25 mV of
       the input, and the run lasts 12 us after the power-down release
     - measurement test of a buffer that stays asleep (tests/test_measure.py)
   * - 3
     - The hand-over step was undefined, and a comparison 0.5 us either side of the edge
       hides a decaying kick.
     - verification gap on handover_step
     - the step is the largest deviation of VOUT - VIN within 2 us after each SEL edge from
       a line fitted over the 0.5 us that ends 0.1 us before it, worst edge taken
     - measurement tests with decaying glitches on a ramp, worst edge first and last

Third review: the schematic before layout, and the drawn buffer
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - At ss_hot and ff_hot the drive-branch cascodes and both stages' PMOS cascodes were
       in triode, and the loop gain at 100 Hz fell from 83 dB at tt to 57 dB at ff_hot.
     - margin on static_error, function and handover_step
     - headroom shared again (see the design failures, "Cascodes out of saturation at the
       hot corners")
     - ``signoff sim signoff/akerail.toml regions stability --schematic``: at least
       57.7 mV beyond the saturation voltage of every source and cascode at all five
       corners, against 50 mV. Loop gain 68.2 dB to 83.0 dB (70 dB aimed at, missed by the
       NMOS stage at ss_hot). ``signoff sim signoff/akerail.toml offset static_error
       --schematic``: static_error 0.19 mV at ff_hot, against 1.21 mV in the landed run
   * - 2
     - m=2 on the bias units xmref and xmnbias and on the detector tail gave both copies one
       mismatch draw, so the offset runs saw less mismatch than two devices would give.
     - verification gap on offset_n and offset_p
     - each repeated as two instances (_a and _b); no m= is left in circuit/, and the
       drawing script refuses one
     - ``signoff sim signoff/akerail.toml offset --schematic``, 50 seeds at -20 C and
       125 C on the schematic: 5.19 mV
       (offset_n at -20 C) and 4.48 mV (offset_p at 125 C) as mean plus 3 sigma, against
       10 mV
   * - 3
     - static_error at ff_cold and one offset sample started from ngspice's transient
       fallback instead of an operating point.
     - verification gap on static_error and the offsets
     - node values for the comparator in the static error deck, and a supply ramp from zero
       in the offset deck (see the design failures)
     - ``signoff sim signoff/akerail.toml offset static_error --schematic``: static error
       converged by source stepping at all corners, and all 100 offset samples converged
   * - 4
     - The comparator kicks VIN through the 10 kOhm source at each transition, and nothing
       measured it.
     - verification gap, no row
     - measure/handover.py prints kickback_mv, the largest deviation of VIN at the pin from
       the source within 200 ns of a SEL edge, with tests of known kicks
     - ``signoff sim signoff/akerail.toml handover --schematic --corner ff_cold``: 1.3 mV and
       4.7 mV at the two edges. Extracted buffer: see row 5
   * - 5
     - On the first complete layout SEL ran beside NTAIL in the detector's port columns,
       and the hand-over step rose to 17.6 mV at ff_cold on the extraction, with a VIN kick
       of 17 mV.
     - margin on handover_step
     - SEL and SELB placed beyond the supply columns in the detector and output blocks, and a
       VSS shield between the Metal4 tracks between the blocks (see the design failures)
     - handover_step on the extraction, ``signoff sim signoff/akerail_top.toml handover
       --corner ff_cold``: 4.5 mV, kickback 0.84 mV
   * - 6
     - The output current, up to 0.8 mA into the ladder, ran on 0.29 um Metal2 and 0.3 um
       Metal3 in the first draft of the output block. No tool here checks electromigration.
     - reliability
     - VOUT, VDD and VSS are 1 um wide in the output block, with two vias at each column,
       and the VOUT track between the blocks is 1.5 um wide with three vias at each column
     - not checked by a tool, and the kit's current-density limits were not read; the
       widths give about 0.8 mA per um
   * - 7
     - On the extraction, six benches find their first operating point only through
       ngspice's transient fallback, where source stepping converges on the schematic.
     - verification gap on the extracted rows
     - the stability loop is closed in DC so that any operating point settles it; the
       other benches settle for microseconds before they measure. The offset and hand-over
       decks start from zero supply
     - signoff notes each such bench. The README lists the figures of both views side by
       side


The model and the quarter-area Miller fault
-------------------------------------------

The planted fault ``tests/faults/miller_quarter.patch`` draws and netlists both Miller
capacitors with w and l halved, a quarter of their area. The figures below come from one
recorded run, ``signoff run signoff/akerail.toml`` at revision ab6a355 on the extracted
blocks, which ran the model bench without the patch in its spec check and with the patch in
its fault miller_quarter_model. The transistors' phase margin with the patch comes from the
fault miller_quarter of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cc seen by the model, pF
     - gbw_n_mhz
     - pm_n_deg, model
     - pm_n, transistors
   * - tt, as drawn
     - 8.16
     - 1.73
     - 66.5
     - 67.6
   * - tt, quarter area
     - 2.06
     - 6.85
     - 36.4
     - 33.5
   * - ff_cold, as drawn
     - 7.34
     - 2.17
     - 61.0
     - 64.9
   * - ff_cold, quarter area
     - 1.86
     - 8.59
     - 30.2
     - 29.6

The slip moves the model as it moves the transistors, so model_phase_margin_n (at least
50 deg, a row of ``signoff/akerail.toml`` alone) fails at every corner, from 30.2 deg at
ff_cold to 42.5 deg at ss_hot, and phase_margin_n fails from 29.6 deg at ff_cold to 38.1
deg at ss_hot. The cases below were met while the model was built and compared with the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The current-mirror stage's transconductance falls to half above its mirror pole, a
       pole-zero doublet, so a single pole at its 3 dB point would give the model several
       degrees too little phase margin.
     - agreement of pm_n_deg and pm_p_deg
     - half of each stage's current passes a lag at the mirror pole, taken as the 3 dB
       point over the square root of 2
     - model bench at every corner: within 4 deg of the transistors (61.0 against 64.9 deg
       at ff_cold)
   * - 2
     - A clamp of the output current fitted to the triode slope near VDD left the model half
       its transconductance at mid-supply.
     - model_agreement
     - the clamp's scale is the headroom that the output keeps with node A at the far rail
     - model_agreement: at most 0.124 mV (ff_hot)
   * - 3
     - The bias block alone settles in 0.3 us to 0.4 us, while the buffer wakes in 0.9 us to
       1.9 us, so a bias state timed from the bias block alone made the frame record's wake
       optimistic.
     - meaning of the frame record's wake time
     - the model bench fits the bias time constant to the wake bench on the transistors at
       each corner
     - model bench: the model's wake matches the transistors' within 1 ns at each corner
       (1.86 us at ss_hot)
   * - 4
     - The model has no mismatch, and its detector and output have no inner nets that the
       hand-over and start-up benches probe.
     - gap in the model view
     - none; those rows are judged on the transistors alone
     - the datasheet leaves those cells of the model empty


Review of the landed buffer
---------------------------

A review of the landed buffer, before the polarity work, raised the cases below. Each
names the run that covers it and that run's result. Unless a row says otherwise, its
result comes from ``signoff run signoff/akerail.toml`` (blocks, extracted) and ``signoff run
signoff/akerail_top.toml`` (whole buffer, extracted) at revision dfacb16, both run by
``CI=true bash .ci/run`` in a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - ``make sim``, the README's first command, failed in a fresh clone with "layout of
       akerail_bias: there is no file build/gds/akerail_bias.gds", because the leaves
       list a layout.
     - usability
     - ``make sim`` draws the layout first
     - ``make sim`` in a fresh clone: at revision dfacb16 it drew every GDS, then gave
       function_tt 0.038 mV at tt on the extracted blocks, in 52 s, and left the tree clean
   * - 2
     - ``make test`` rewrote doc/rules.log with a new revision line, so every test run
       left the tree dirty.
     - usability
     - ``make rules`` writes build/rules.log only, and ``make rules-record`` writes the
       record under doc/
     - ``git status`` after ``make test`` in a clean clone: ``CI=true bash .ci/run`` in a
       clean clone of dfacb16 passed and left ``git status`` clean
   * - 3
     - quiescent, static_error, slew, stability and function on the blocks, and more
       benches on the whole buffer, found their first operating point only through
       ngspice's transient fallback. The polarity latch is one more state that such a
       start leaves undefined.
     - verification gap on every row
     - the transient decks start in power-down with full supply and bias, where the
       operating point converges, and release PD after the latch has taken POL. The
       static error is swept down from VDD-0.2 V and back up in one DC sweep from the one
       operating point that converges at every corner. The stability points get node
       values for A, B and SEL (see the design failures)
     - no transient decks and no static-error run reach the fallback at any corner in
       either view. The stability bench still reaches some points through it, with a
       10 ns step over 10 us, after three recorded attempts (design failures, "Transient
       fallback left in the stability deck")
   * - 4
     - The NMOS pair's loop gain at 100 Hz was 68.2 dB at ss_hot, against the 70 dB aimed
       at.
     - margin on static_error
     - none yet. The choppers were checked not to lower it
     - stability bench: 67.7 dB at ss_hot with the NMOS pair on the whole buffer,
       against 68.2 dB before the choppers, and 70.6 dB to 76.7 dB at the other corners.
       The PMOS pair gives 74.8 dB to 82.9 dB. POL high gives the same to 0.01 dB. The
       70 dB aim is missed at ss_hot by 2.3 dB and stands in signoff/pending

The choppers add a switch drop under every cascode of the signal path. The regions bench
on the schematic with the choppers (``signoff sim signoff/akerail.toml regions --corner
ss_hot,ff_hot,tt,ss_cold,ff_cold --schematic`` at revision dfacb16) still found every
current source and cascode at least 57.8 mV beyond its saturation voltage (ff_hot), and
at least 60.2 mV at the other corners (80.9 mV at ss_hot), against 57.7 mV at ff_hot
before the choppers. The same command at revision d6d0624, with the output sinks in single
fingers, gives 57.8 mV at ff_hot, 60.2 mV at ff_cold, 69.7 mV at tt and 82.5 mV at ss_hot,
and no figure at ss_cold, where the bench's operating point is not found (doc/failures.rst,
"Regions bench without an operating point at ss_cold").

Review of the polarity plan
---------------------------

The plan's section on polarity inversion was reviewed against the specification, the
landed circuit and signoff's help. Findings 3 to 5 were covered by the gamma-bank work,
whose results are given at revision 16c271b.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Rows at ``pol = 1`` never invert the buffer if the deck holds PD low from the start,
       and the offset deck's first reading would rest on the latch's power-up state.
     - every inverted row, and the residual rows
     - transient decks hold PD high for at least 1 us with full supply and bias, DC and AC
       decks set the latch's storage nodes with .nodeset and a 100 Ohm tie, every deck
       prints the latch output and refuses a figure when it disagrees with pol, and the
       offset deck takes POL low and POL high in two power-downs of one transient
     - every deck prints its latch output. The offset deck gives both polarities from
       one draw (residual_n 0.107 mV and residual_p 0.076 mV, mean and 3 sigma, tt,
       125 C, blocks). The DC and AC decks hold POL high through their ties, which carry
       only leakage (see the design failures)
   * - 2
     - Only static error, hand-over and wake were to be judged at POL high, although the
       signal then runs through the other cascode branch and switches.
     - stability, slew and function at POL high unjudged
     - rows static_error_inverted, transitions_rising_inverted,
       transitions_falling_inverted, handover_step_inverted, phase_margin_n_inverted,
       phase_margin_p_inverted, slew_rising_inverted, slew_falling_inverted and
       function_inverted at every corner on the whole buffer
     - whole buffer: transitions 1 at every corner, handover_step_inverted 9.97 mV,
       slew 2.05 and 1.80 V/us, function_inverted 0.20 mV, static_error_inverted
       0.20 mV, phase_margin_n_inverted 63.7 deg and phase_margin_p_inverted 61.1 deg,
       all met
   * - 3
     - A model agreement row at nominal matching cannot see a model that ignores POL.
     - the model's polarity untested
     - model_agreement_mismatch, with the model's polarity state, in the gamma-bank work
     - the model holds POL in a latch state and takes each part's offsets, and its
       known-answer test (tests/test_model_polarity.py) checks the signs. Row
       model_agreement_mismatch at tt, 5 samples: largest difference 0.409 mV
       (sample 3), at most 1 mV, met (``signoff sim signoff/akerail.toml agreement --corner
       tt --samples 5`` on 16c271b with the agreement deck of 1e87947, 200 iterations a point, model
       against the extracted blocks)
   * - 4
     - The current-density rule cannot be met by the output path as drawn.
     - EM margin of the output path
     - checked path and via arrays sized per segment, in the gamma-bank work
     - the drawing script sizes the 35 segments, contacts and via arrays of the output
       path from 1.1 mA within half of the kit's limits and stops on one drawn narrower or
       with fewer cuts; tests/test_current_density.py draws a narrowed MN strip and sees
       the script stop. Met at 16c271b (``make gds``, build/gds/current_density.txt)
   * - 5
     - The 0.05 mm2 area aim cannot be reached by placement alone.
     - area aim pending by construction
     - area budget, then a shrink and a two-row placement, in the gamma-bank work
     - four floorplans drawn (see "Area budget" below). The buffer measures 65,848 um2
       (akerail.area_um2, ``signoff run signoff/akerail_top.toml`` at 16c271b), against
       50,000 um2 aimed at; the block outlines alone add up to 49,579 um2. The goal stays
       open in signoff/pending with this figure

Where the offset and the residual come from
-------------------------------------------

The offset of Akerail is set almost entirely by the selected input pair, and
polarity-inversion chopping removes all but a few tens of microvolts of it. The
residual that is left comes from the output stage.

The breakdown was taken with the offset testbench (``benches/offset.sp``) on the
schematic view at a working revision before 801551b, before the latch's skew capacitors changed from MOS
gates to MIM, which moves no offset, at tt and 125 C with 50 mismatch samples and
signoff's default seeds::

   signoff sim signoff/akerail.toml offset --corner tt --schematic --samples 50 --at temp=125 -j 2 --out build/breakdown

Each case was run in its own scratch copy of the project, outside the repository
and never committed. In each copy ``mm_ok=0`` was added to every ``sg13_hv_nmos``
and ``sg13_hv_pmos`` instance of every block except the one under study, which
removes that instance's threshold and mobility draw in the kit's mismatch
models. The reference case keeps mismatch in every block. The figures below
come from the per-sample ngspice logs (``build/breakdown/spec/offset/*/run.log``),
because ``values.csv`` holds only the 3 sigma extremes of each row.

Every figure is in mV. The sigma is the sample standard deviation of the 50
samples, and the limit column is ``|mean| + 3 sigma``. The offsets are taken at
POL low.

=====================================  ==========  ==========  ==========  ===============  ==========  ===============
Mismatch in                            offset_n    offset_p    residual_n  residual_n       residual_p  residual_p
                                       sigma       sigma       sigma       mean + 3 sigma   sigma       mean + 3 sigma
=====================================  ==========  ==========  ==========  ===============  ==========  ===============
akerail_stage_n                        1.280       0           0.0014      0.056            0           0.006
akerail_stage_p                        0           1.486       0           0.052            0.00007     0.006
akerail_output                         0.512       0.654       0.0206      0.111            0.0224      0.073
akerail_bias                           0.0025      0.0005      0.0025      0.060            0.0005      0.007
akerail_detector                       0           0           0           0.052            0           0.006
akerail_polarity                       0           0           0           0.052            0           0.006
all blocks                             1.405       1.521       0.0219      0.116            0.0189      0.066
akerail_output without xsrc, xrefsrc,  0.0168      0.0180      0.0168      0.103            0.0179      0.054
xsink and xrefsink
=====================================  ==========  ==========  ==========  ===============  ==========  ===============

A sigma of 0 means that all 50 samples gave the same figure to the six digits
that ngspice prints. With no transistor mismatch at all, the offset is 0.0525 mV
with the NMOS pair and 0.0059 mV with the PMOS pair in both polarities. That
systematic part sets the floor of the residual limits.

The input pairs give 86 % (NMOS) and 84 % (PMOS) of the offset variance at a
fixed polarity, and the output stage gives the rest. The bias block adds
0.0025 mV, and its residual equals its offset, so it is not chopped. The
detector and the polarity latch do not move the offset, which is expected
because they only drive switch gates to a rail. The resistor and MIM capacitor mismatch
stays on in every case and moves no offset either, as the samples with every
transistor matched were identical.

Chopping leaves 0.1 % of the NMOS pair's sigma and less than 0.01 % of the PMOS
pair's. The output stage keeps 3 % to 4 % of its own sigma, and it gives 98 % of
the residual variance with the NMOS pair and all of it with the PMOS pair. The
last row shows where this comes from. With the four chopped drive devices
matched, the rest of the output stage still gives 0.017 mV to 0.018 mV, and its
residual is as large as its offset. Those devices (the drive cascodes,
the class-AB gate stacks, the floating source, the park branch and the steering
switches) sit outside the drive chopper, so their mismatch is not chopped. The
residual is still well inside the 1 mV limit.

The root sum of squares of the six per-block sigmas agrees with the all-blocks
sigma within the scatter of 50 samples, whose sigma has a standard error of
about 10 %.

============  ===================  ==========  =====
Figure        Root sum of squares  All blocks  Ratio
============  ===================  ==========  =====
offset_n      1.379                1.405       0.98
offset_p      1.624                1.521       1.07
residual_n    0.0208               0.0219      0.95
residual_p    0.0224               0.0189      1.19
============  ===================  ==========  =====

Note that the cases are not the same parts sample by sample. A device with
``mm_ok=0`` draws no random number, so every device after it takes a different
draw from the same seed. Compare the cases by their statistics only.

Area budget
-----------

The buffer aims at 0.05 mm2. The table gives the outline of each block and the space
between the blocks before the shrink, when the blocks stood side by side (revision
d27cf29), and in the present drawing. Each outline is the bounding box of the placed cell
in ``build/gds/akerail.gds`` as ``make gds`` writes it, and the buffer's figure is
akerail.area_um2 of ``signoff run signoff/akerail_top.toml`` (77,184 um2 at revision dfacb16,
whose layout d27cf29 keeps, and 65,848 um2 at revision 16c271b, whose layout bcbdb1d
drew).

====================================  ======  ======  ============================================
Item                                  Before   After  How
====================================  ======  ======  ============================================
akerail_output                        21,104  15,639  Miller capacitors over the rows, sinks in
                                                      single 16 um fingers, so the bottom row is
                                                      78 um long instead of 120 um
akerail_stage_p                       11,178  11,178  unchanged
akerail_stage_n                        9,405   9,405  unchanged
akerail_bias                           7,183   7,183  unchanged
akerail_detector                       4,981   4,981  placed above the bias block
akerail_polarity                       1,193   1,193  unchanged, at the left
Outlines of the six blocks            55,044  49,579
Gaps between outlines                  2,037     561  1 um instead of 3 um
Detector's channel left of the bias        0     679  the detector's columns come down to the
block                                                 tracks there, beside a VSS shield
Space above the lower blocks          20,103  15,029  above the stages (7,195) and above the
                                                      bias block and the polarity latch (7,834)
Buffer                                77,184  65,848
====================================  ======  ======  ============================================

The output path sized for its current made the output block 3.3 um taller, because its
VOUT, VDD and VSS tracks are 1.25 um wide for their Via2 grids. Four floorplans were
drawn:

- The Miller capacitors over the output rows, the blocks still side by side and 3 um apart:
  560.7 um by 139.1 um, 77,993 um2 (the buffer's outline printed by ``make gds``, not run
  through DRC). The bottom row of sinks stayed 120 um long and set the width of the output
  block.
- The detector and the mirrored polarity latch above the bias block, their columns brought
  down on either side of it: 67,416 um2 with 3 um gaps and 66,582 um2 with 1 um gaps
  (``signoff run signoff/akerail_top.toml --only drc,lvs``, DRC and LVS passing in both).
- The sinks in single 16 um fingers as well: 64,305 um2. The whole run of revision 4279102
  met every row, but polarity_hold rose from 0.009 mV to 0.228 mV at ff_cold
  (doc/failures.rst, "POL across the bias block").
- The polarity latch back at the left, with the detector alone above the bias block:
  65,848 um2, the present drawing.

The outlines alone now add up to 49,579 um2, so the 0.05 mm2 can be reached only by
reshaping blocks. The two stages would have to stand as tall as the output block (147 um)
and as much narrower, and the space above the bias block would have to be taken by a
narrower bias block.

Review of the landed chopped buffer
-----------------------------------

The landed buffer with polarity inversion was run from a clean clone and tried with plain
decks on the flat extraction, and the plan's section on robustness, margins and small-signal
characteristics was then read by a reviewer with no part in it. The table gives each
finding with what covers it. Unless a row says otherwise, its result comes from ``signoff
run signoff/akerail.toml`` (blocks) and ``signoff run signoff/akerail_top.toml`` (whole
buffer), both extracted, at revision 45b1816.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - A plain deck (PD and POL tied low, no nodeset, no shunt) finds no operating point at
       ff_cold with VIN at 0.2 V, 0.3 V or 1.0 V and no DC load, at tt with 10 kOhm and
       250 pF in series as the only load, and with two buffers on adjacent ladder taps.
     - an integrator cannot simulate the IP
     - the comparator's feedback pair degenerated, VIN delayed to the comparator as GREF
       is, the PD and CHOP drivers widened (doc/failures.rst, "No operating point in a
       plain deck")
     - rows op_plain, op_plain_inverted, op_ladder and op_ladder_inverted at every corner
       on both views. The listed cases converge as plain decks at every corner on the
       schematic and the extraction of 45b1816 (scratch decks, ``optran 1 1 1 0 0 0``)
   * - 2
     - Wake-up at ss_hot spends 0.2 us before VOUT moves, 0.65 us slewing and 0.65 us
       settling, 1.85 us in all and 2.03 us after a polarity change.
     - margin where the IP differs from its anchors
     - aims of 1 us, 3 V/us, 65 deg and 400 uA as goals of signoff
     - not built yet: the margins stand in signoff/pending
   * - 3
     - The datasheet gives no supply rejection, output impedance or noise.
     - first characteristics of a reference buffer unshown
     - a small-signal bench at every corner on both views, the output_noise row, PSRR and
       output impedance reported
     - row output_noise (at most 0.29 mV) met at every corner on both views; the figures
       are tabulated in doc/small_signal.rst and the datasheet
   * - 4
     - A row of at least 37 dB PSRR at 130 kHz cannot be met, because above the dominant
       pole the Miller capacitor ties MP's gate to VOUT while MP's source follows VDD.
     - a row pending by construction
     - PSRR reported at five frequencies, with no row
     - 25.0 dB to 29.7 dB at 130 kHz over the corners and pairs, worse polarity (datasheet, "Small-signal characteristics")
   * - 5
     - The slew aims cannot come from an adaptive tail alone: one edge is capped at the
       folding current over Cc, the other at the drive branch's sink over Cc at B.
     - aims missed after attempts spent on the wrong knob
     - both caps stated in the plan; a boost must reach the folding devices and the drive
       branch, or Cc must fall
     - not built yet: the margins stand in signoff/pending
   * - 6
     - op_plain as first drafted ran with the configurations' ``rshunt=1e12``, which an
       integrator's deck does not have.
     - the row could pass while an integrator's deck fails
     - ``.option rshunt=1e30`` in the op decks; rshunt to leave the configurations once
       every bench converges without it
     - a 1 pA source into a lone 1 fF capacitor reads 1.0 V with rshunt=1e12 and 1e18 V
       with the deck's line (tt). Without rshunt the power-down operating point of the
       handover and slew benches failed at ff_cold, so the configurations keep it, with
       the reason beside the option, and the power-down point stands in signoff/pending
   * - 7
     - A single DC solution contradicts the latch and the hysteresis, the ninth of nine
       even levels sits at GREF, and the error alone would not show a half-on CHOP or SEL.
     - a requirement no circuit can meet, and a blind figure
     - convergence required, either bistable state accepted, SEL and CHOP printed and
       held within a tenth of VDD of a rail, no level within 60 mV of GREF
     - op_plain prints SEL and CHOP at each level and gives no figure for one off the
       rails; its levels come no nearer GREF than 0.2 V
   * - 8
     - ``.noise`` was called exact, but the buffer is powered down every line, inside the
       band.
     - a datasheet figure stated as exact
     - every noise figure labelled an estimate for the awake, settled buffer
     - the small-signal bench and the datasheet say so
   * - 9
     - The stability bench feeds VIN from an ideal source, not the 10 kOhm allowed.
     - stretch row overstated
     - the datasheet and README name the source
     - failing at ff_cold (PMOS pair) from 10 kOhm, the 50 deg row holding
