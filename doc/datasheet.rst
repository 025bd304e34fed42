Akerail datasheet
=================

Akerail is a unity-gain, rail-to-rail buffer for the gamma reference of a TFT-LCD source
driver, built from the 3.3 V devices (sg13_hv) of IHP SG13G2. It copies a gamma level from
0.2 V to VDD - 0.2 V onto a tap of the driver's resistor string, holds the tap within 25 mV
of its input while it drives 2 kOhm and 100 pF, and wakes from power-down within 4 us, so
that the driver can switch it off between line periods.

Two complete input stages, one with an NMOS pair and one with a PMOS pair, are always
biased and always see the input. A comparator with hysteresis around GREF = VDD/2 selects
the NMOS stage above GREF and the PMOS stage below it. The selected stage drives the
class-AB output stage, and the other stage's output current is steered into a park node
held at the quiescent gate voltage of the output device, so the parked stage stays at its
operating point and the output steps by no more than about 10 mV at the hand-over. Both Miller
capacitors are cap_cmim, and the GREF divider is rhigh.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
   * - VIN
     - input
     - gamma level, 0.2 V to VDD - 0.2 V, from a source of up to 10 kOhm
   * - VFB
     - input
     - feedback sense, tied to VOUT at the tap of the string
   * - VOUT
     - output
     - drives the tap, 2 kOhm to mid-supply in parallel with up to 100 pF
   * - IBIAS
     - input
     - 10 uA sunk into the pin from a current source at VDD (the pin sits at 2.17 V at tt)
   * - PD
     - input
     - power-down, active high, CMOS levels of VDD
   * - POL
     - input
     - offset polarity, CMOS levels of VDD, taken while PD is high and held while PD is low;
       tie it low for a buffer that never inverts

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 V to 3.6 V
   * - Temperature
     - -20 C to 125 C
   * - Input level
     - 0.2 V to VDD - 0.2 V, source resistance up to 10 kOhm
   * - Load
     - 2 kOhm to mid-supply in parallel with up to 100 pF
   * - Bias current
     - 10 uA into IBIAS
   * - Corners judged
     - tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V,
       -20 C), ff_hot (3.6 V, 125 C), with worst-case passives on the slow corners and
       best-case passives on the fast ones

Using the buffer
----------------

The figures in this section come from the extracted layout in the runs named under
electrical characteristics. The comparator thresholds and the IBIAS pin voltage come from
the detector and bias blocks of the model bench at a5993b4, also extracted.

Tie VFB to VOUT at the tap itself, so that the drop along the wire to the tap is inside
the loop. Feed IBIAS from a current source of 10 uA at VDD. Every bias current of the
buffer is mirrored from it.

The output is stable into the full load with either stage selected, with at least 61 deg
of phase margin at every corner on the extracted layout. It slews at 1.8 V/us or more into
the full load, and after gray-level steps across GREF and out to 0.2 V and VDD - 0.2 V it
settles to within 0.2 mV in 5 us.

As the input crosses GREF, the comparator hands the output over to the other stage. The
output then steps by up to 10 mV on the extracted layout, and the comparator kicks VIN by
up to 3.1 mV through a 10 kOhm source, some 50 ns before SEL switches. The hysteresis is
about 40 mV wide (1.627 V to 1.669 V at tt), so a level that rests near GREF selects one
stage and keeps it.

Assert PD to switch the buffer off. Every bias line is then clamped, the divider and the
comparator are cut off, and both output devices are off, so VOUT is left at high impedance
and the supply current falls to leakage, at most 15.3 nA at ff_hot with the bias current
off. Between line periods a string driven by several buffers therefore settles toward its
mean level. After PD is released with the input at 2.8 V, the output is within 5 mV of its
final value in under 1.9 us at every corner. After a supply ramp from 0 V in 10 us with PD
low, the output settles to within 0.06 mV of its input.

Electrical characteristics
--------------------------

Each cell gives the worst figure over the corners, and the corner where it occurs. The
views are these, and each names its run. The runs below predate the polarity latch and the
choppers. The figures of the chopped buffer, at POL low and POL high, are in the README's
results table with their own runs, and the residual offset in the design review.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - View
     - Run
   * - Blocks
     - every block drawn and extracted with its own wiring capacitance, joined with no wiring
       between them: ``signoff run signoff/akerail.toml`` at revision ab6a355
   * - Whole buffer
     - the flat extraction of the drawn buffer, wiring between the blocks included, after
       DRC and LVS: ``signoff run signoff/akerail_top.toml`` at revision ab6a355, which ended
       SIGNOFF PASS
   * - Model
     - the Verilog-A model with its parameters from the extracted blocks at each corner, in
       the benches that it can run: ``signoff sim signoff/akerail.toml model`` at revision
       a5993b4, at tt, ss_hot and ff_hot in the ``make frame`` run and at ss_cold and ff_cold
       in a run of their own
   * - Schematic
     - the hand-written subcircuits: ``signoff sim signoff/akerail.toml ... --schematic`` at
       revision ab6a355, and its hand-over bench again at revision 0c7264c

Each offset is the worse end of the mean plus or minus 3 sigma over 50 fixed-seed mismatch
samples at tt, at -20 C and 125 C. The hand-over step under mismatch is the mean plus 3 sigma over 20 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - Blocks
     - Whole buffer
     - Model
     - Schematic
   * - quiescent_current
     - at most 600 uA
     - 436.8 uA (tt)
     - 436.8 uA (tt)
     - 420.6 uA (tt)
     - 435.8 uA (tt)
   * - static_error
     - at most 25 mV
     - 0.192 mV (ff_hot)
     - 0.192 mV (ff_hot)
     - 0.224 mV (ff_hot)
     - 0.192 mV (ff_hot)
   * - offset_n
     - within 10 mV
     - -4.60 mV (tt, -20 C)
     - not judged
     -
     - 5.19 mV (tt, -20 C)
   * - offset_p
     - within 10 mV
     - -4.22 mV (tt, 125 C)
     - not judged
     -
     - 4.48 mV (tt, 125 C)
   * - transitions_rising
     - exactly 1
     - 1 (every corner)
     - 1 (every corner)
     -
     - 1 (every corner)
   * - transitions_falling
     - exactly 1
     - 1 (every corner)
     - 1 (every corner)
     -
     - 1 (every corner)
   * - handover_step
     - at most 25 mV
     - 9.81 mV (ff_hot)
     - 9.82 mV (ff_hot)
     -
     - 10.17 mV (ff_hot)
   * - handover_step_mismatch
     - at most 25 mV
     - 11.89 mV (tt)
     - not judged
     -
     - 11.04 mV (tt)
   * - slew_rising
     - at least 1 V/us
     - 2.06 V/us (ss_hot)
     - 2.06 V/us (ss_hot)
     - 1.82 V/us (ss_hot)
     - 2.07 V/us (ss_hot)
   * - slew_falling
     - at least 1 V/us
     - 1.80 V/us (ss_hot)
     - 1.80 V/us (ss_hot)
     - 1.75 V/us (ss_hot)
     - 1.81 V/us (ss_hot)
   * - phase_margin_n
     - at least 50 deg
     - 64.9 deg (ff_cold)
     - 64.6 deg (ff_cold)
     - 61.0 deg (ff_cold)
     - 65.3 deg (ff_cold)
   * - phase_margin_p
     - at least 50 deg
     - 61.9 deg (ff_cold)
     - 61.7 deg (ff_cold)
     - 59.9 deg (ff_cold)
     - 62.4 deg (ff_cold)
   * - wake_up
     - at most 4 us
     - 1.86 us (ss_hot)
     - 1.87 us (ss_hot)
     - 1.86 us (ss_hot), fitted
     - 1.83 us (ss_hot)
   * - function_tt
     - at most 25 mV
     - 0.038 mV (tt)
     - not judged
     - 0.054 mV (tt)
     - 0.037 mV (tt)
   * - function
     - at most 25 mV
     - 0.193 mV (ff_hot)
     - 0.193 mV (ff_hot)
     - 0.224 mV (ff_hot)
     - 0.192 mV (ff_hot)
   * - start_up
     - at most 25 mV
     - 0.052 mV (ff_hot)
     - 0.052 mV (ff_hot)
     -
     - 0.051 mV (ff_hot)
   * - model_agreement
     - at most 5 mV
     - 0.124 mV (ff_hot)
     - not judged
     - the same run
     - not judged
   * - power_down_current (stretch)
     - at most 200 nA
     - 15.3 nA (ff_hot)
     - 15.3 nA (ff_hot)
     - 14.4 nA (ff_hot)
     - 14.4 nA (ff_hot)
   * - phase_margin_n_stretch (stretch)
     - at least 60 deg
     - 64.9 deg (ff_cold)
     - 64.6 deg (ff_cold)
     - 61.0 deg (ff_cold)
     - 65.3 deg (ff_cold)
   * - phase_margin_p_stretch (stretch)
     - at least 60 deg
     - 61.9 deg (ff_cold)
     - 61.7 deg (ff_cold)
     - 59.9 deg (ff_cold)
     - 62.4 deg (ff_cold)
   * - model_phase_margin_n (own row)
     - at least 50 deg
     -
     -
     - 61.0 deg (ff_cold)
     -

The model has no mismatch of its own and no inner nets that the hand-over and start-up benches probe,
so those cells are empty. Its quiescent current is read with the input at 1.0 V, where the
PMOS stage is selected. Its wake time is not a prediction, because the model bench fits the
bias time constant of the model to the wake bench on the extracted blocks at each corner.

The comparator thresholds, from the detector block alone at each corner of the same model
run, are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - SEL rises at VIN
     - SEL falls at VIN
     - Delay for a 0.2 V overdrive
   * - tt, 3.3 V
     - 1.669 V
     - 1.627 V
     - 40 ns
   * - ss_cold, 3.0 V
     - 1.518 V
     - 1.480 V
     - 38 ns
   * - ss_hot, 3.0 V
     - 1.522 V
     - 1.474 V
     - 44 ns
   * - ff_cold, 3.6 V
     - 1.817 V
     - 1.780 V
     - 38 ns
   * - ff_hot, 3.6 V
     - 1.821 V
     - 1.774 V
     - 44 ns

The behavioural model
---------------------

``model/akerail.va`` is a Verilog-A model of the whole buffer with its pins. ``make model``
compiles it with OpenVAF into ``build/model/akerail.osdi``. Load it with ``osdi`` in your
``.spiceinit`` and place it as an N element, ``nbuffer VDD VSS IBIAS PD VIN VFB VOUT POL
akerail_model``, with a ``.model akerail_model akerail`` card. The model bench writes such a
card for its corner, ``akerail_CORNER.model``, into its run folder.

Each stage of the model has an offset that depends on the input level, a finite gain, its
transconductance into the Miller capacitance and a current limit, which sets the slew rate.
Half of each stage's current passes a lag at its mirror pole. The level detector is a state
driven through positive feedback, ds/dt = (tanh(k (VIN - GREF) + h s) - s)/tau, whose two
stable states give the hysteresis. It blends the two stages' currents with no event. The
output stage has its transconductance, an output conductance, current limits and a clamp
near each rail. A first-order bias state scales every current, so that power-down and wake
are continuous as well.

POL is held in a second state of the same form, driven by POL only while PD is high, so an
edge of POL while PD is low has no effect until the next power-down. In an operating point
or a DC sweep the state is taken from POL whatever PD is, because ngspice sets no nodeset on
an inner net of the model; a DC testbench drives POL from the level that it wants the latch
to hold. The state is read as CHOP, ``v(nbuffer#chop)``, a logic level of VDD.

Each instance can carry a part's own offsets as instance parameters, all zero by default and
in volts, added to the offsets of the card:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Offset of
     - Sign at POL high
   * - vos_n_chopped
     - the NMOS-input stage, as it reads at POL low
     - inverted
   * - vos_n_fixed
     - the NMOS-input stage
     - kept
   * - vos_p_chopped
     - the PMOS-input stage, as it reads at POL low
     - inverted
   * - vos_p_fixed
     - the PMOS-input stage
     - kept

A part whose offset bench gives an offset of a at POL low and b at POL high takes (a - b)/2
as its changing offset and (a + b)/2, less the model's own offset at the same level, as its
fixed one. The agreement bench (``signoff sim signoff/akerail.toml agreement``) does this
for one mismatch sample of the extracted blocks at a time and compares the model's static
error with that sample's at both polarities, over the sweep points at which both select the
same pair; the model's detector keeps the thresholds of its characterisation, so a few
points beside the hand-over are left out.

Every parameter comes from block decks in ``model/decks/`` run on the extracted blocks at
the corner of the run, and nothing is kept between runs. The bench then runs the
static-error sweep of the static_error bench and the stability bench on the model and on the
transistors. Since revision dfacb16 it runs the stability bench on the model alone, and the
stability bench of the same run gives the transistors' phase margin; the table below comes
from a run before that change.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm n / p (uS)
     - GBW n / p (MHz)
     - Current limit over Cc, n / p (V/us)
     - Cc (pF)
     - Phase margin n / p, model (deg)
     - Phase margin n / p, transistors (deg)
     - Static error difference (mV)
   * - tt
     - 88.6 / 83.6
     - 1.73 / 1.63
     - 2.60 / 2.49
     - 8.16
     - 66.5 / 63.5
     - 67.6 / 64.6
     - 0.027
   * - ss_cold
     - 90.9 / 90.6
     - 1.61 / 1.61
     - 2.28 / 2.25
     - 8.97
     - 69.5 / 65.1
     - 69.1 / 65.5
     - 0.016
   * - ss_hot
     - 71.6 / 66.6
     - 1.27 / 1.18
     - 2.30 / 2.25
     - 8.97
     - 71.8 / 67.7
     - 70.6 / 67.6
     - 0.032
   * - ff_cold
     - 100.2 / 95.5
     - 2.17 / 2.07
     - 2.99 / 2.78
     - 7.34
     - 61.0 / 59.9
     - 64.9 / 61.9
     - 0.074
   * - ff_hot
     - 78.3 / 70.0
     - 1.70 / 1.52
     - 2.96 / 2.78
     - 7.35
     - 66.6 / 63.0
     - 66.4 / 64.1
     - 0.124

The frame record in ``doc/frame.rst`` runs ten models on the gamma string through one frame
of a 1080-line panel at 60 Hz. The worst error of any tap at the end of a line is
0.153 mV (ff_hot), and the worst wake time is 2.07 us (ss_hot), both on the model.

The bank record in ``doc/bank.rst`` gives ten models the offsets of ten mismatch samples of
the offset bench and runs them through two frames of opposite polarity. The worst tap's mean
error over the two frames is at most 0.046 of a 10-bit step (ff_hot), and 1.41 steps with
POL held low (ss_hot), both on the model.

Curves
------

Every curve is drawn by ``make plots`` from fresh ``signoff sim`` runs of the extracted whole
buffer at revision a5993b4. Each caption gives the conditions of its curve.

.. image:: plots/static_error.png
   :alt: Static error against input level

Static error VOUT - VIN against VIN, swept from 0.2 V to VDD - 0.2 V in 10 mV steps up
(solid) and down (dashed), at tt (tt, 3.3 V, 27 C), ss_hot (ss, wcs, 3.0 V, 125 C) and
ff_hot (ff, bcs, 3.6 V, 125 C). Source 10 kOhm, load 2 kOhm to mid-supply (DC), extracted
layout of the whole buffer. The largest error is 0.192 mV at ff_hot, the limit at most 25
mV.

.. image:: plots/handover.png
   :alt: Hand-over transient

Hand-over between the input pairs at tt (tt, 3.3 V, 27 C). SRC ramps from 0 V to VDD in 10
us and back through a 10 kOhm source, load 2 kOhm to mid-supply with 100 pF, extracted
layout of the whole buffer. The lower plots show the comparator's kick on VIN (VIN - SRC)
around each SEL edge. It peaks 2.83 mV from the level 0.4 us to 0.2 us before the edge, 50
ns before SEL crosses VDD/2, as the hand-over bench prints (2.83 mV). The output step at the
hand-over is 5.71 mV.

.. image:: plots/slew.png
   :alt: Slew step

Output response to a source step from 0.5 V to 2.8 V and back at tt (tt, 3.3 V, 27 C) and
ss_hot (ss, wcs, 3.0 V, 125 C). Source 10 kOhm, load 2 kOhm to mid-supply with 100 pF,
extracted layout of the whole buffer. The slew rate from 20 % to 80 % is 2.37 V/us rising
and 2.10 V/us falling at tt, 2.06 V/us rising and 1.80 V/us falling at ss_hot, the limit at
least 1 V/us.

.. image:: plots/stability.png
   :alt: Loop gain and phase

Loop gain -v(VOUT)/v(VFB), broken at VFB by a series source, with each input pair selected
at two input levels (solid nearer mid-supply), at tt (tt, 3.3 V, 27 C) and ff_cold (ff, bcs,
3.6 V, -20 C). VIN from an ideal source, load 2 kOhm to mid-supply with 100 pF, extracted
layout of the whole buffer. The smallest phase margin is 61.7 deg (PMOS pair, ff_cold), the
limit at least 50 deg.

.. image:: plots/wake.png
   :alt: Wake from power-down

Wake from power-down at ss_hot (ss, wcs, 3.0 V, 125 C) and tt (tt, 3.3 V, 27 C). PD is
released through 1 kOhm with VIN at 2.8 V from a 10 kOhm source, load 2 kOhm to mid-supply
with 100 pF, extracted layout of the whole buffer. VOUT is within 5 mV of its final level
1.87 us at ss_hot and 1.12 us at tt after the release, the limit at most 4 us.

Layout
------

.. image:: layout.png
   :alt: Layout of the whole buffer

The buffer measures 447.7 um by 147.1 um, 65,848 um2 (akerail.area_um2 in ``signoff run
signoff/akerail_top.toml`` at revision bcbdb1d), more than the 0.05 mm2 that is aimed at.
From the left, it holds the polarity latch, the bias block with the detector above it, the
NMOS-input stage, the PMOS-input stage and the output stage, whose two Miller capacitors
stand over its rows. Each input pair and the comparator pair are common-centroid with
dummies.

Verification
------------

``.ci/run`` builds the model and the layout, runs the measurement tests and ``signoff run``
on both configurations, and prints the open items. The planted faults are caught there:
SEL and SELB exchanged at the output block fail function_tt, both Miller capacitors at a
quarter of their area fail phase_margin_n on the transistors and model_phase_margin_n on the
model, and the substrate ties beside MN left out make ``make rules`` report LU.b violations.
A clean clone of revision b4392b1 passed ``.ci/run`` in 1284 s, about 21 minutes, on this
machine (8 cores), with both configurations ending SIGNOFF PASS.

Limitations
-----------

- The output current's path is sized by the drawing script for 1.1 mA within half of the
  kit's current-density limits, and ``make gds`` writes each segment with its current, its
  drawn width or number of cuts and the limit to ``build/gds/current_density.txt``. No
  sign-off tool checks electromigration.
- The area misses the 0.05 mm2 aim. The buffer measures 65,848 um2.
- On the extracted layout, several benches find their first operating point only through
  ngspice's transient fallback, and each then settles for microseconds before it measures.
- The loop gain at 100 Hz with the NMOS stage selected is 68 dB at ss_hot on the blocks,
  below the 70 dB that was aimed at. The static error there is 0.06 mV.
